// -----------------------------------------------------------------------------
// logic_compare.sv : dll_logic driven from a stimulus file, outputs listed
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_compare;

    localparam real HALF = 20.0;
    localparam real PCLK = 4.0;

    logic        clk_ctrl = 1'b0;
    logic        presetn  = 1'b1;
    logic        rst_n    = 1'b1;
    logic        early    = 1'b0;
    logic [10:0] q        = 11'd0;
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

    always #(PCLK / 2) pclk = !pclk;

    // -------------------------------------------------------------------------
    // Bus cycles
    // -------------------------------------------------------------------------

    task automatic bus(input logic write, input int address, input int data);
        @(posedge pclk);
        psel   <= 1'b1;
        pwrite <= write;
        paddr  <= address[5:0];
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        if (write) $display("W %0d", pslverr);
        else       $display("R %0d %0d", prdata, pslverr);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    int    file;
    int    count;
    int    value;
    int    data;
    string kind;
    real   edge_time;

    initial begin
        file  = $fopen("stimulus.txt", "r");
        count = $fscanf(file, "%s %d %d\n", kind, value, data);
        preset_high = value[0];
        #1 presetn = 1'b0;
        rst_n = 1'b0;
        #4 presetn = 1'b1;
        rst_n = 1'b1;
        edge_time = 20.0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d\n", kind, value, data);
            if (kind == "p" || kind == "n") begin
                // bus cycles that overran the half period push the edge out
                if (edge_time < $realtime + 2 * PCLK) edge_time = $realtime + 2 * PCLK;
                #(edge_time - $realtime);
                if (kind == "p") begin
                    // the taps settle ahead of the edge, as from the TDC
                    q        = value[10:0];
                    #0.001;
                    clk_ctrl = 1'b1;
                end else begin
                    // early moves between rising edges, as from the detector
                    early    = value[0];
                    clk_ctrl = 1'b0;
                end
                edge_time = edge_time + HALF;
                #1 $display("E %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                            coarse, fine, coarse_pub, fine_pub, upd, tdc_en, line_en, lock,
                            loss, underflow, overflow, mode, fpc_even, fpc_odd, c, f, 0);
            end else if (kind == "w") begin
                bus(1'b1, value, data);
            end else if (kind == "r") begin
                bus(1'b0, value, 0);
            end else if (kind == "x") begin
                // rst_n alone, for some pclk cycles
                rst_n = 1'b0;
                #(value * PCLK);
                rst_n = 1'b1;
                edge_time = $realtime + HALF;
            end else if (kind == "i") begin
                #(value * PCLK);
                edge_time = edge_time + value * PCLK;
            end
        end
        $finish;
    end

endmodule
