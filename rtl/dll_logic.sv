// -----------------------------------------------------------------------------
// dll_logic.sv : DLL control logic with its register block
// -----------------------------------------------------------------------------

module dll_logic (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic        early,
    input  logic [10:0] q,
    input  logic        preset_high,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [8:0]  c,
    output logic [30:0] f,
    output logic        upd,
    output logic        tdc_en,
    output logic        line_en,
    output logic        lock,
    output logic [3:0]  coarse,
    output logic [4:0]  fine,
    output logic [3:0]  coarse_pub,
    output logic [4:0]  fine_pub,
    output logic        loss,
    output logic        underflow,
    output logic        overflow,
    output logic [2:0]  mode,
    output logic [4:0]  fpc_even,
    output logic [4:0]  fpc_odd
);

    logic       ctrl_rst_n;
    logic       enable;
    logic       standby;
    logic       recalibrate;
    logic       loss_clear;
    logic       code_load;
    logic [3:0] load_coarse;
    logic [4:0] load_fine;
    logic [4:0] fpc_base_even;
    logic [4:0] fpc_base_odd;
    logic       code_range;

    // -------------------------------------------------------------------------
    // Register block
    // -------------------------------------------------------------------------

    dll_regs regs (
        .pclk        (pclk),
        .presetn     (presetn),
        .rst_n       (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .clk_ctrl    (clk_ctrl),
        .ctrl_rst_n  (ctrl_rst_n),
        .enable      (enable),
        .standby     (standby),
        .recalibrate (recalibrate),
        .loss_clear  (loss_clear),
        .fpc_even    (fpc_base_even),
        .fpc_odd     (fpc_base_odd),
        .code_load   (code_load),
        .load_coarse (load_coarse),
        .load_fine   (load_fine),
        .lock        (lock),
        .loss        (loss),
        .underflow   (underflow),
        .overflow    (overflow),
        .code_range  (code_range),
        .mode        (mode),
        .coarse      (coarse),
        .fine        (fine),
        .coarse_pub  (coarse_pub),
        .fine_pub    (fine_pub)
    );

    // -------------------------------------------------------------------------
    // Sequencer and loop
    // -------------------------------------------------------------------------

    dll_ctrl ctrl (
        .clk         (clk_ctrl),
        .rst_n       (rst_n),
        .early       (early),
        .q           (q),
        .preset_high (preset_high),
        .fpc_even    (fpc_base_even),
        .fpc_odd     (fpc_base_odd),
        .enable      (enable),
        .standby     (standby),
        .recalibrate (recalibrate),
        .loss_clear  (loss_clear),
        .code_load   (code_load),
        .load_coarse (load_coarse),
        .load_fine   (load_fine),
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
        .overflow    (overflow),
        .code_range  (code_range),
        .loss        (loss),
        .mode        (mode),
        .fpc_use_even(fpc_even),
        .fpc_use_odd (fpc_odd),
        .ctrl_rst_n  (ctrl_rst_n)
    );

endmodule
