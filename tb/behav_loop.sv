// -----------------------------------------------------------------------------
// behav_loop.sv : dll_ctrl around behavioural line, detector and TDC
// -----------------------------------------------------------------------------

`timescale 1ps / 10fs

module behav_loop;

    // -------------------------------------------------------------------------
    // Run settings
    // -------------------------------------------------------------------------

    // Without +cells the cell delay is D0 + coarse * STEP + fine * FSTEP, with
    // typical numbers. A +cells file gives the delay at fine 0 and fine 31 for
    // each coarse code, one line "coarse delay0_ps delay31_ps" each, and fine
    // codes between are interpolated. +div_delay_ps and +offset_ps set the
    // divider delay and the detector offset, the phase error at which its
    // decision flips.
    localparam real D0          = 250.0;
    localparam real STEP        = 100.0;
    localparam real FSTEP       = 4.5;
    localparam real DIV_DELAY   = 150.0;
    localparam real BIAS        = 50.0;
    localparam int  LOCK_LIMIT  = 64;
    localparam int  HOLD_CYCLES = 64;

    int          freq_mhz;
    int          preset;
    int          step_mhz;
    int          trace;
    real         period;
    real         fine0  [0:10];
    real         fine31 [0:10];
    logic [10:0] taps_given;
    bit          taps_fixed;
    real         div_delay;
    real         offset;

    initial begin
        string path;
        string taps;
        int    file;
        int    coarse;
        real   delay0;
        real   delay31;

        if (!$value$plusargs("freq_mhz=%d", freq_mhz)) freq_mhz = 533;
        if (!$value$plusargs("preset_high=%d", preset)) preset = 0;
        if (!$value$plusargs("step_mhz=%d", step_mhz)) step_mhz = 0;
        if (!$value$plusargs("trace=%d", trace)) trace = 0;
        if (!$value$plusargs("div_delay_ps=%f", div_delay)) div_delay = DIV_DELAY;
        if (!$value$plusargs("offset_ps=%f", offset)) offset = 0.0;
        if (div_delay <= 0.0 || offset <= -BIAS || offset >= BIAS) begin
            $display("behav: error, divider delay %0.1f ps or offset %0.1f ps out of range",
                     div_delay, offset);
            $finish;
        end
        period = 1.0e6 / freq_mhz;

        // taps, tap 10 first
        taps_fixed = $value$plusargs("taps=%s", taps);
        if (taps_fixed) begin
            if (taps.len() != 11) begin
                $display("behav: error, +taps has %0d bits, not 11", taps.len());
                $finish;
            end
            for (int j = 0; j < 11; j++) begin
                if (taps[10 - j] != "0" && taps[10 - j] != "1") begin
                    $display("behav: error, +taps=%0s is not binary", taps);
                    $finish;
                end
                taps_given[j] = (taps[10 - j] == "1");
            end
        end

        for (int k = 0; k <= 10; k++) begin
            fine0[k]  = D0 + STEP * k;
            fine31[k] = fine0[k] + 31.0 * FSTEP;
        end
        if ($value$plusargs("cells=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("behav: error, cannot open %0s", path);
                $finish;
            end
            for (int k = 0; k <= 9; k++) begin
                if ($fscanf(file, "%d %f %f", coarse, delay0, delay31) != 3 || coarse != k) begin
                    $display("behav: error, line %0d of %0s is not coarse %0d", k + 1, path, k);
                    $finish;
                end
                fine0[k]  = delay0;
                fine31[k] = delay31;
            end
            if ($fscanf(file, "%d", coarse) == 1) begin
                $display("behav: error, %0s has more than ten lines", path);
                $finish;
            end
            $fclose(file);
            fine0[10]  = 2.0 * fine0[9] - fine0[8];
            fine31[10] = 2.0 * fine31[9] - fine31[8];
        end
    end

    // -------------------------------------------------------------------------
    // Reference clock, reset and divider
    // -------------------------------------------------------------------------

    logic clk0  = 1'b0;
    logic rst_n = 1'b1;

    initial begin
        #1;
        forever #(period / 2.0) clk0 = ~clk0;
    end

    initial begin
        #5 rst_n = 1'b0;
        repeat (40) @(posedge clk0);
        rst_n = 1'b1;
    end

    logic [1:0] div_count;
    logic       clk_ctrl;

    always @(posedge clk0 or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= 2'd0;
            clk_ctrl  <= 1'b0;
        end else begin
            div_count <= div_count + 2'd1;
            if (div_count == 2'd3) clk_ctrl <= #(div_delay) ~clk_ctrl;
        end
    end

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    logic        early;
    logic [10:0] q;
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

    dll_ctrl dut (
        .clk         (clk_ctrl),
        .rst_n       (rst_n),
        .early       (early),
        .q           (q),
        .preset_high (preset[0]),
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
    // Code registers and line
    // -------------------------------------------------------------------------

    function automatic real code_delay(input int coarse_code, input int fine_code);
        return fine0[coarse_code] + (fine31[coarse_code] - fine0[coarse_code]) * fine_code / 31.0;
    endfunction

    function automatic real cell_delay(input logic [8:0] therm_c, input logic [30:0] therm_f);
        return code_delay($countones(therm_c), $countones(therm_f));
    endfunction

    logic [8:0]  c13, c24;
    logic [30:0] f13, f24;
    logic        clk90, clk180, clk270, clk360;

    initial begin
        {c13, c24, f13, f24} = '0;
        {clk90, clk180, clk270, clk360} = 4'b0;
    end

    always @(posedge clk90)  if (upd) begin c13 <= c; f13 <= f; end
    always @(posedge clk180) if (upd) begin c24 <= c; f24 <= f; end

    always @(clk0)   clk90  <= #(cell_delay(c13, f13)) clk0   & line_en;
    always @(clk90)  clk180 <= #(cell_delay(c24, f24)) clk90;
    always @(clk180) clk270 <= #(cell_delay(c13, f13)) clk180;
    always @(clk270) clk360 <= #(cell_delay(c24, f24)) clk270;

    // -------------------------------------------------------------------------
    // Detector and TDC
    // -------------------------------------------------------------------------

    // CLK360 and the sampling strobe are both delayed, so that an offset of
    // either sign reads CLK360 at CLK0 plus the offset.
    logic decided;
    logic clk360_late;
    logic strobe;

    always @(clk360) clk360_late <= #(BIAS) clk360;
    always @(clk0)   strobe      <= #(BIAS + offset) clk0;

    always @(posedge strobe) decided <= clk360_late;
    always @(posedge clk0)   early   <= decided;

    // Tap j sits at the line delay of coarse j and fine 0, unless +taps gives
    // the taps that the transistor TDC captured.
    logic launched;
    logic sampled;
    real  launch_time;

    always @(posedge clk0 or negedge tdc_en) begin
        if (!tdc_en) begin
            launched <= 1'b0;
            sampled  <= 1'b0;
            q        <= 11'd0;
        end else if (!launched) begin
            launched    <= 1'b1;
            launch_time  = $realtime;
        end else if (!sampled) begin
            sampled <= 1'b1;
            for (int j = 0; j < 11; j++)
                q[j] <= taps_fixed ? taps_given[j] : (4.0 * fine0[j] < $realtime - launch_time);
        end
    end

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------

    int  cycles;
    int  lock_cycle;
    int  step_cycle;
    int  relock_cycle;
    int  lost;
    int  drops;
    int  tdc_code;
    real line_pub;
    int  low_coarse;
    int  low_fine;
    int  high_coarse;
    int  high_fine;

    // shortest and longest line codes of the hold, the dither pair in lock
    task automatic note_code();
        if (low_coarse < 0 || code_delay(coarse, fine) < code_delay(low_coarse, low_fine)) begin
            low_coarse = coarse;
            low_fine   = fine;
        end
        if (high_coarse < 0 || code_delay(coarse, fine) > code_delay(high_coarse, high_fine)) begin
            high_coarse = coarse;
            high_fine   = fine;
        end
    endtask

    task automatic control_cycle();
        @(posedge clk_ctrl);
        #1;
        cycles++;
        if (trace)
            $display("behav: cycle %0d state %0d early %0d coarse %0d fine %0d pub %0d/%0d upd %0d lock %0d line %0.1f ps",
                     cycles, dut.state, dut.early_sample, coarse, fine, coarse_pub, fine_pub,
                     upd, lock, 4.0 * cell_delay(c, f));
        if (tdc_code < 0 && !dut.preset_active) tdc_code = coarse;
    endtask

    initial begin
        cycles       = 0;
        lock_cycle   = -1;
        step_cycle   = -1;
        relock_cycle = -1;
        lost         = 0;
        drops        = 0;
        tdc_code     = -1;
        low_coarse   = -1;
        high_coarse  = -1;
        @(posedge rst_n);

        // lock from reset
        while (!lock && cycles < LOCK_LIMIT) control_cycle();
        if (lock) lock_cycle = cycles;

        // frequency step, LOCK must fall and come back
        if (lock && step_mhz > 0) begin
            repeat (16) control_cycle();
            period     = 1.0e6 / step_mhz;
            step_cycle = cycles;
            while (lock && cycles < step_cycle + LOCK_LIMIT) control_cycle();
            lost = !lock;
            while (!lock && cycles < step_cycle + LOCK_LIMIT) control_cycle();
            if (lost && lock) relock_cycle = cycles - step_cycle;
        end

        // hold
        if (lock)
            repeat (HOLD_CYCLES) begin
                control_cycle();
                if (!lock) drops++;
                note_code();
            end

        line_pub = 4.0 * code_delay(coarse_pub, fine_pub);
        $display("behav: freq_mhz=%0d step_mhz=%0d preset_high=%0d tdc_code=%0d lock_cycles=%0d lost=%0d relock_cycles=%0d drops=%0d coarse=%0d fine=%0d coarse_pub=%0d fine_pub=%0d line_pub_ps=%0.1f period_ps=%0.1f underflow=%0d overflow=%0d low_coarse=%0d low_fine=%0d high_coarse=%0d high_fine=%0d",
                 freq_mhz, step_mhz, preset, tdc_code, lock_cycle, lost, relock_cycle, drops,
                 coarse, fine, coarse_pub, fine_pub, line_pub, period, underflow, overflow,
                 low_coarse, low_fine, high_coarse, high_fine);
        $finish;
    end

endmodule
