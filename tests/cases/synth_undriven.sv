// -----------------------------------------------------------------------------
// synth_undriven.sv : an output bit that nothing drives
// -----------------------------------------------------------------------------

module synth_undriven (
    input  logic       clk,
    input  logic       d,
    output logic [1:0] q
);

    always_ff @(posedge clk) q[0] <= d;

endmodule
