// -----------------------------------------------------------------------------
// dll_cosim.sv : dll_ctrl wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// Every port stays at or under 31 bits because the ngspice Verilator shim
// builds its bit masks from a 32-bit int. The d_cosim pin order is each port
// from its top bit down, in the port order of the generated header.

module dll_cosim (
    input  logic [22:0] pins_in,
    output logic [30:0] fine_out,
    output logic [12:0] ctrl_out,
    output logic [19:0] mon_out
);

    // -------------------------------------------------------------------------
    // Input fields
    // -------------------------------------------------------------------------

    logic        clk;
    logic        rst_n;
    logic        early;
    logic [10:0] q;
    logic        preset_high;
    logic        test_en;
    logic [6:0]  test_index;

    assign clk         = pins_in[22];
    assign rst_n       = pins_in[21];
    assign early       = pins_in[20];
    assign q           = pins_in[19:9];
    assign preset_high = pins_in[8];
    assign test_en     = pins_in[7];
    assign test_index  = pins_in[6:0];

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    logic [8:0]  c;
    logic [30:0] f;
    logic        upd;
    logic        tdc_en;
    logic        line_en;
    logic        lock;
    logic [3:0]  coarse;
    logic [4:0]  fine;
    logic [3:0]  coarse_pub;
    logic [4:0]  fine_pub;
    logic        underflow;
    logic        overflow;

    dll_ctrl ctrl (
        .clk         (clk),
        .rst_n       (rst_n),
        .early       (early),
        .q           (q),
        .preset_high (preset_high),
        .fpc_load    (1'b0),
        .fpc_value   (5'd0),
        .c           (c),
        .f           (f),
        .upd         (upd),
        .tdc_en      (tdc_en),
        .line_en     (line_en),
        .lock        (lock),
        .coarse      (coarse),
        .fine        (fine),
        .coarse_pub  (coarse_pub),
        .fine_pub    (fine_pub),
        .underflow   (underflow),
        .overflow    (overflow)
    );

    // -------------------------------------------------------------------------
    // Pin test
    // -------------------------------------------------------------------------

    // With test_en high, test_index below 64 raises exactly that bit of
    // {mon_out, ctrl_out, fine_out}, and from 64 up fine_out echoes pins_in.
    // The walking-ones deck uses both to check every bridge node by name.
    logic [63:0] functional;
    logic [63:0] walked;

    assign functional = {underflow, overflow, coarse, fine, coarse_pub, fine_pub,
                         lock, line_en, tdc_en, upd, c, f};

    always_comb begin
        if (!test_en)           walked = functional;
        else if (test_index[6]) walked = {41'd0, pins_in};
        else                    walked = 64'd1 << test_index[5:0];
    end

    assign fine_out = walked[30:0];
    assign ctrl_out = walked[43:31];
    assign mon_out  = walked[63:44];

endmodule
