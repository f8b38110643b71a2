// -----------------------------------------------------------------------------
// dll_tdc_encode.sv : TDC taps to coarse code, range flags
// -----------------------------------------------------------------------------

module dll_tdc_encode (
    input  logic [10:0] q,
    output logic [3:0]  code,
    output logic        underflow,
    output logic        overflow
);

    logic [9:0] cleaned;

    // bubble correction
    // A tap counts as set when two of itself and its neighbours are set, which
    // removes a single hole below the edge and a single stray tap above it.
    always_comb begin
        cleaned[0] = q[0] | q[1];
        for (int k = 1; k < 10; k++)
            cleaned[k] = (q[k - 1] & q[k]) | (q[k] & q[k + 1]) | (q[k - 1] & q[k + 1]);
    end

    // highest set tap
    always_comb begin
        code = 4'd0;
        for (int k = 0; k < 10; k++)
            if (cleaned[k]) code = 4'(k);
    end

    // range check on the raw end taps
    assign underflow = ~q[0];
    assign overflow  = q[10];

endmodule
