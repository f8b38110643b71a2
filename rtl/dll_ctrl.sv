// -----------------------------------------------------------------------------
// dll_ctrl.sv : DLL sequencer, code search and lock detection
// -----------------------------------------------------------------------------

module dll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [10:0] q,
    input  logic        preset_high,
    input  logic        fpc_load,
    input  logic [4:0]  fpc_value,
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
    output logic        underflow,
    output logic        overflow
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [3:0] COARSE_MAX    = 4'd9;
    localparam logic [4:0] FINE_MAX      = 5'd31;
    localparam logic [4:0] FPC_RESET     = 5'd22;
    localparam logic [1:0] PRESET_CYCLES = 2'd2;
    localparam int         STEP_WIDE     = 4;
    localparam logic [2:0] LOCK_COUNT    = 3'd4;
    localparam logic [2:0] LOSS_RUN      = 3'd4;

    typedef enum logic [1:0] {
        PRESET = 2'd0,
        TDC    = 2'd1,
        TRACK  = 2'd2,
        FAULT  = 2'd3
    } state_t;

    // -------------------------------------------------------------------------
    // Reset and detector sampling
    // -------------------------------------------------------------------------

    logic rst_sync_n;

    dll_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // The detector is sampled half a control cycle after the code update, so a
    // decision always sees the code set by the one before it.
    logic early_sample;

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) early_sample <= 1'b0;
        else             early_sample <= early;
    end

    // -------------------------------------------------------------------------
    // TDC code
    // -------------------------------------------------------------------------

    logic [10:0] taps;
    logic [3:0]  tdc_code;
    logic        tdc_underflow;
    logic        tdc_overflow;

    dll_tdc_encode tdc_encode (
        .q         (taps),
        .code      (tdc_code),
        .underflow (tdc_underflow),
        .overflow  (tdc_overflow)
    );

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    state_t      state;
    logic [1:0]  phase;
    logic        preset_active;
    logic [3:0]  coarse_q;
    logic [4:0]  fine_q;
    logic [3:0]  pub_coarse_q;
    logic [4:0]  pub_fine_q;
    logic [4:0]  fpc;
    logic        seen;
    logic        last_decision;
    logic        geared;
    logic [2:0]  reversals;
    logic [2:0]  run;

    // -------------------------------------------------------------------------
    // Next code from one decision
    // -------------------------------------------------------------------------

    logic              reversal;
    logic signed [7:0] step;
    logic signed [7:0] moved;
    logic signed [7:0] carried;
    logic [3:0]        coarse_next;
    logic [4:0]        fine_next;
    logic              changed;
    logic [2:0]        reversals_next;
    logic [2:0]        run_next;

    function automatic logic [4:0] fine_clamp(input logic signed [7:0] value);
        if (value < 0)                           return 5'd0;
        if (value > $signed({3'b000, FINE_MAX})) return FINE_MAX;
        return value[4:0];
    endfunction

    always_comb begin
        reversal = seen && (early_sample != last_decision);
        step     = (geared || reversal) ? 8'sd1 : 8'(STEP_WIDE);

        coarse_next = coarse_q;
        if (early_sample) moved = $signed({3'b000, fine_q}) + step;
        else              moved = $signed({3'b000, fine_q}) - step;
        carried = moved;

        // carry and clamp
        if (moved > $signed({3'b000, FINE_MAX})) begin
            if (coarse_q < COARSE_MAX) begin
                coarse_next = coarse_q + 4'd1;
                carried     = moved - $signed({3'b000, fpc});
            end
        end else if (moved < 0) begin
            if (coarse_q > 4'd0) begin
                coarse_next = coarse_q - 4'd1;
                carried     = moved + $signed({3'b000, fpc});
            end
        end
        fine_next = fine_clamp(carried);
        changed   = (coarse_next != coarse_q) || (fine_next != fine_q);

        // reversal and run counts
        reversals_next = reversals;
        if (reversal && geared && reversals < LOCK_COUNT)
            reversals_next = reversals + 3'd1;
        if (!seen || reversal)    run_next = 3'd1;
        else if (run < LOSS_RUN)  run_next = run + 3'd1;
        else                      run_next = run;
    end

    // -------------------------------------------------------------------------
    // Sequencer, search and lock
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state         <= PRESET;
            phase         <= 2'd0;
            preset_active <= 1'b1;
            coarse_q      <= 4'd0;
            fine_q        <= 5'd0;
            pub_coarse_q  <= 4'd0;
            pub_fine_q    <= 5'd0;
            fpc           <= FPC_RESET;
            taps          <= 11'd0;
            upd           <= 1'b1;
            tdc_en        <= 1'b0;
            line_en       <= 1'b0;
            lock          <= 1'b0;
            underflow     <= 1'b0;
            overflow      <= 1'b0;
            seen          <= 1'b0;
            last_decision <= 1'b0;
            geared        <= 1'b0;
            reversals     <= 3'd0;
            run           <= 3'd0;
        end else begin
            line_en <= 1'b1;
            if (fpc_load) fpc <= fpc_value;

            case (state)

                // preset code, loaded into the code registers by upd
                PRESET: begin
                    upd   <= 1'b1;
                    phase <= phase + 2'd1;
                    if (phase == PRESET_CYCLES - 2'd1) begin
                        upd    <= 1'b0;
                        tdc_en <= 1'b1;
                        phase  <= 2'd0;
                        state  <= TDC;
                    end
                end

                // one TDC pass, taps read a cycle before tdc_en falls
                TDC: begin
                    phase <= phase + 2'd1;
                    if (phase == 2'd1) taps <= q;
                    if (phase == 2'd2) begin
                        tdc_en        <= 1'b0;
                        upd           <= 1'b1;
                        preset_active <= 1'b0;
                        underflow     <= tdc_underflow;
                        overflow      <= tdc_overflow;
                        fine_q        <= 5'd0;
                        pub_fine_q    <= 5'd0;
                        if (tdc_underflow) begin
                            coarse_q     <= 4'd0;
                            pub_coarse_q <= 4'd0;
                            state        <= FAULT;
                        end else if (tdc_overflow) begin
                            coarse_q     <= COARSE_MAX;
                            pub_coarse_q <= COARSE_MAX;
                            state        <= FAULT;
                        end else begin
                            coarse_q     <= tdc_code;
                            pub_coarse_q <= tdc_code;
                            state        <= TRACK;
                        end
                    end
                end

                // bang-bang search, dither in lock
                TRACK: begin
                    coarse_q      <= coarse_next;
                    fine_q        <= fine_next;
                    upd           <= changed;
                    seen          <= 1'b1;
                    last_decision <= early_sample;
                    reversals     <= reversals_next;
                    run           <= run_next;
                    if (reversal) geared <= 1'b1;

                    // Publish the lower code of the last two. While the line
                    // dithers between two codes this value stays put.
                    if (changed && early_sample) begin
                        pub_coarse_q <= coarse_q;
                        pub_fine_q   <= fine_q;
                    end else begin
                        pub_coarse_q <= coarse_next;
                        pub_fine_q   <= fine_next;
                    end

                    if (run_next >= LOSS_RUN) begin
                        lock      <= 1'b0;
                        reversals <= 3'd0;
                    end else if (reversals_next >= LOCK_COUNT) begin
                        lock <= 1'b1;
                    end
                end

                // TDC out of range, code held and lock never asserted
                FAULT: begin
                    upd  <= 1'b0;
                    lock <= 1'b0;
                end

            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    always_comb begin
        if (preset_active) begin
            coarse     = preset_high ? COARSE_MAX : 4'd0;
            fine       = preset_high ? FINE_MAX   : 5'd0;
            coarse_pub = coarse;
            fine_pub   = fine;
        end else begin
            coarse     = coarse_q;
            fine       = fine_q;
            coarse_pub = pub_coarse_q;
            fine_pub   = pub_fine_q;
        end
    end

    // thermometer codes
    always_comb begin
        for (int k = 0; k < 9; k++)  c[k] = (coarse > 4'(k));
        for (int k = 0; k < 31; k++) f[k] = (fine > 5'(k));
    end

endmodule
