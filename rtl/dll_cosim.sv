// -----------------------------------------------------------------------------
// dll_cosim.sv : dll_logic wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// Every port stays at or under 31 bits because the ngspice Verilator shim
// builds its bit masks from a 32-bit int. The d_cosim pin order is each port
// from its top bit down, in the port order of the generated header.

module dll_cosim (
    input  logic [25:0] pins_in,
    input  logic [15:0] wdata_low_in,
    input  logic [15:0] wdata_high_in,
    input  logic [8:0]  test_in,
    output logic [30:0] fine_out,
    output logic [12:0] ctrl_out,
    output logic [28:0] mon_out,
    output logic [17:0] apb_out,
    output logic [15:0] rdata_high_out
);

    // -------------------------------------------------------------------------
    // Input fields
    // -------------------------------------------------------------------------

    logic        clk_ctrl;
    logic        rst_n;
    logic        early;
    logic [10:0] q;
    logic        preset_high;
    logic        pclk;
    logic        presetn;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;
    logic        test_en;
    logic [7:0]  test_index;

    assign presetn     = pins_in[25];
    assign clk_ctrl    = pins_in[24];
    assign rst_n       = pins_in[23];
    assign early       = pins_in[22];
    assign q           = pins_in[21:11];
    assign preset_high = pins_in[10];
    assign pclk        = pins_in[9];
    assign psel        = pins_in[8];
    assign penable     = pins_in[7];
    assign pwrite      = pins_in[6];
    assign paddr       = pins_in[5:0];
    assign pwdata      = {wdata_high_in, wdata_low_in};
    assign test_en     = test_in[8];
    assign test_index  = test_in[7:0];

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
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
    logic        loss;
    logic        underflow;
    logic        overflow;
    logic [2:0]  mode;
    logic [4:0]  fpc_even;
    logic [4:0]  fpc_odd;

    dll_logic logic_top (
        .clk_ctrl    (clk_ctrl),
        .rst_n       (rst_n),
        .early       (early),
        .q           (q),
        .preset_high (preset_high),
        .pclk        (pclk),
        .presetn     (presetn),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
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
        .loss        (loss),
        .underflow   (underflow),
        .overflow    (overflow),
        .mode        (mode),
        .fpc_even    (fpc_even),
        .fpc_odd     (fpc_odd)
    );

    // -------------------------------------------------------------------------
    // Pin test
    // -------------------------------------------------------------------------

    // With test_en high, a test_index below 107 raises exactly that bit of
    // the outputs counted from fine_out bit 0, and a test_index of 128 or more
    // echoes the inputs from pins_in bit 0 upwards. The walking-ones deck uses
    // both to check every bridge node by name.
    //
    // The fpc pins carry FPC_EVEN in use. FPC_ODD stays inside, since a
    // sixth output port would move every pin of the deck, and the logic
    // bench compares both fields with the cycle model.
    localparam int OUTPUTS = 107;
    localparam int INPUTS  = 67;

    logic [OUTPUTS-1:0] functional;
    logic [OUTPUTS-1:0] walked;
    logic [INPUTS-1:0]  echoed;

    assign functional = {prdata[31:16], pready, pslverr, prdata[15:0],
                         fpc_even, mode, loss, underflow, overflow, coarse, fine, coarse_pub, fine_pub,
                         lock, line_en, tdc_en, upd, c, f};
    assign echoed     = {test_in, wdata_high_in, wdata_low_in, pins_in};

    always_comb begin
        if (!test_en)           walked = functional;
        else if (test_index[7]) walked = {{(OUTPUTS - INPUTS){1'b0}}, echoed};
        else                    walked = {{(OUTPUTS - 1){1'b0}}, 1'b1} << test_index[6:0];
    end

    assign fine_out       = walked[30:0];
    assign ctrl_out       = walked[43:31];
    assign mon_out        = walked[72:44];
    assign apb_out        = walked[90:73];
    assign rdata_high_out = walked[106:91];

endmodule
