// -----------------------------------------------------------------------------
// reset_unknown_logic.sv : dll_logic ports with two flops left out of reset
// -----------------------------------------------------------------------------

module dll_logic (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic        early,
    input  logic [10:0] q,
    input  logic        preset_high,
    input  logic        pclk,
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

    logic held;
    logic [1:0] count;

    always_ff @(posedge clk_ctrl) if (held) count <= count + 2'd1;
    always_ff @(posedge clk_ctrl or negedge rst_n)
        if (!rst_n) held <= 1'b0;
        else        held <= early;

    assign lock = held;
    assign fpc_even = {3'd0, count};
    assign {prdata, pready, pslverr, c, f, upd, tdc_en, line_en, coarse, fine, coarse_pub,
            fine_pub, loss, underflow, overflow, mode, fpc_odd} = '0;

endmodule
