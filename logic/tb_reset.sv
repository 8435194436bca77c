// ----------------------------------------------------------------------------
// tb_reset.sv    Decoder outputs after unknown power-up inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

    logic [2:0] I;
    logic [2:0] J;
    logic       RNG;
    logic [7:0] selc, selcb, self, selfb;
    logic       rngh, rngl;

    decoder dut (.*);

    wire  [33:0] outputs = {selc, selcb, self, selfb, rngh, rngl};
    logic [33:0] ever_unknown = '0;
    int          unknown_outputs = 0;
    int          trials = 0;
    logic [6:0]  target;
    int          bit_index;

    // Icarus gives $isunknown of a concatenation as 1 even when every bit is
    // known, so bits are tested one at a time against 0 and 1.
    function automatic int unknown_bits(input logic [33:0] word);
        int count = 0;
        for (int k = 0; k < 34; k++)
            if (word[k] !== 1'b0 && word[k] !== 1'b1)
                count++;
        return count;
    endfunction

    // Each trial starts from all-unknown inputs and resolves them one bit at a
    // time, in an order that rotates with the code, so that every output sees
    // partly known inputs on its way to a known code.
    initial begin
        for (int code = 0; code < 128; code++) begin
            target = code[6:0];
            {RNG, J, I} = 7'bx;
            #10;

            for (int step = 0; step < 7; step++) begin
                bit_index = (step + code) % 7;
                case (bit_index)
                    0, 1, 2: I[bit_index]     = target[bit_index];
                    3, 4, 5: J[bit_index - 3] = target[bit_index];
                    default: RNG              = target[6];
                endcase
                #10;
            end

            if (unknown_bits({27'b0, RNG, J, I}) != 0)
                $fatal(1, "inputs still unknown at code %0d", code);

            for (int k = 0; k < 34; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1 && !ever_unknown[k]) begin
                    $display("UNKNOWN output bit %0d at I=%0d J=%0d RNG=%0d", k, I, J, RNG);
                    ever_unknown[k] = 1'b1;
                    unknown_outputs++;
                end
            trials++;
        end

        $display("trials = %0d", trials);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
