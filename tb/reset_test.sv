// -----------------------------------------------------------------------------
// reset_test.sv : unknown outputs of dll_logic after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam int CTRL_HALF = 8;
    localparam int PCLK_HALF = 5;
    localparam int OUTPUTS   = 112;

    logic        clk_ctrl = 1'b0;
    logic        presetn  = 1'b1;
    logic        rst_n    = 1'b1;
    logic        early    = 1'b0;
    logic [10:0] q        = 11'b00000000111;
    logic        preset_high;
    logic        pclk     = 1'b0;
    logic        psel     = 1'b0;
    logic        penable  = 1'b0;
    logic        pwrite   = 1'b0;
    logic [5:0]  paddr    = 6'd0;
    logic [31:0] pwdata   = 32'd0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [8:0]  c;
    logic [30:0] f;
    logic        upd, tdc_en, line_en, lock, loss, underflow, overflow;
    logic [3:0]  coarse, coarse_pub;
    logic [4:0]  fine, fine_pub, fpc_even, fpc_odd;
    logic [2:0]  mode;

    dll_logic dut (.*);

    always #(CTRL_HALF) clk_ctrl = !clk_ctrl;
    always #(PCLK_HALF) pclk = !pclk;

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    int                 samples = 0;

    assign outputs = {prdata, pready, pslverr, c, f, upd, tdc_en, line_en, lock, loss,
                      underflow, overflow, coarse, coarse_pub, fine, fine_pub, fpc_even, fpc_odd, mode};

    task automatic sample();
        for (int k = 0; k < OUTPUTS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
        samples++;
    endtask

    // -------------------------------------------------------------------------
    // Bus reads of every register
    // -------------------------------------------------------------------------

    task automatic read(input int address);
        @(negedge pclk);
        psel  = 1'b1;
        paddr = address[5:0];
        @(negedge pclk);
        penable = 1'b1;
        #1 sample();
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("preset_high=%d", preset_high)) preset_high = 1'b0;
        #3 presetn = 1'b0;
        rst_n = 1'b0;
        #1 sample();
        repeat (2) @(negedge clk_ctrl) sample();
        presetn = 1'b1;
        repeat (2) @(negedge clk_ctrl) sample();
        rst_n = 1'b1;
        repeat (12) begin
            @(negedge clk_ctrl) sample();
            @(posedge clk_ctrl) #1 sample();
        end
        for (int address = 0; address < 32; address += 4) read(address);
        repeat (4) @(negedge clk_ctrl) sample();
        $display("reset_test: %0d samples", samples);
        for (int k = 0; k < OUTPUTS; k++)
            if (unknown[k]) $display("reset_test: output bit %0d unknown", k);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
