// ----------------------------------------------------------------------------
// tb_decoder.sv    Exhaustive self-checking decoder testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_decoder;

    logic [2:0] I;
    logic [2:0] J;
    logic       RNG;
    logic [7:0] selc, selcb, self, selfb;
    logic       rngh, rngl;

    decoder dut (.*);

    int failures = 0;
    int checked  = 0;

    // reference: walk a single one up to the code
    function automatic logic [7:0] one_hot(input int code);
        logic [7:0] word = 8'b0000_0001;
        for (int step = 0; step < code; step++)
            word = {word[6:0], 1'b0};
        return word;
    endfunction

    task automatic expect_equal(input string name, input logic [7:0] got, input logic [7:0] want);
        if (got !== want) begin
            failures++;
            $display("FAIL I=%0d J=%0d RNG=%0d %s = %b, expected %b", I, J, RNG, name, got, want);
        end
    endtask

    initial begin
        for (int code = 0; code < 128; code++) begin
            I   = code[2:0];
            J   = code[5:3];
            RNG = code[6];
            #10;

            expect_equal("selc",  selc,  one_hot(code % 8));
            expect_equal("selcb", selcb, 8'hff ^ one_hot(code % 8));
            expect_equal("self",  self,  one_hot((code / 8) % 8));
            expect_equal("selfb", selfb, 8'hff ^ one_hot((code / 8) % 8));
            expect_equal("rngh",  {7'b0, rngh}, {7'b0, code >= 64});
            expect_equal("rngl",  {7'b0, rngl}, {7'b0, code < 64});
            checked++;
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
