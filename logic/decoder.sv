// ----------------------------------------------------------------------------
// decoder.sv    Code to coarse, fine and range selects
// ----------------------------------------------------------------------------

module decoder (
    input  logic [2:0] I,
    input  logic [2:0] J,
    input  logic       RNG,
    output logic [7:0] selc,
    output logic [7:0] selcb,
    output logic [7:0] self,
    output logic [7:0] selfb,
    output logic       rngh,
    output logic       rngl
);

    // coarse select, one-hot on I
    always_comb begin
        selc    = '0;
        selc[I] = 1'b1;
    end

    // fine select, one-hot on J
    always_comb begin
        self    = '0;
        self[J] = 1'b1;
    end

    // coarse PMOS gates and subtractor power-gate enables
    assign selcb = ~selc;
    assign selfb = ~self;

    // range switch gates
    assign rngh = RNG;
    assign rngl = ~RNG;

endmodule
