// -----------------------------------------------------------------------------
// synth_latch.sv : a latch that synthesis must reject
// -----------------------------------------------------------------------------

module synth_latch (
    input  logic gate,
    input  logic d,
    output logic q
);

    always_latch begin
        if (gate) q = d;
    end

endmodule
