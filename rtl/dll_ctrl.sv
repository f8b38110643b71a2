// -----------------------------------------------------------------------------
// dll_ctrl.sv : DLL sequencer, modes, code search and lock detection
// -----------------------------------------------------------------------------

module dll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [10:0] q,
    input  logic        preset_high,
    input  logic [4:0]  fpc_even,
    input  logic [4:0]  fpc_odd,
    input  logic        enable,
    input  logic        standby,
    input  logic        recalibrate,
    input  logic        loss_clear,
    input  logic        code_load,
    input  logic [3:0]  load_coarse,
    input  logic [4:0]  load_fine,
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
    output logic        overflow,
    output logic        code_range,
    output logic        loss,
    output logic [2:0]  mode,
    output logic [4:0]  fpc_use_even,
    output logic [4:0]  fpc_use_odd,
    output logic        ctrl_rst_n
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [3:0] COARSE_MAX    = 4'd9;
    localparam logic [4:0] FINE_MAX      = 5'd31;
    localparam logic [1:0] PRESET_CYCLES = 2'd2;
    localparam int         STEP_WIDE     = 4;
    localparam logic [2:0] LOCK_COUNT    = 3'd4;
    localparam logic [2:0] LOSS_RUN      = 3'd4;
    localparam int         LEARN_SPAN    = 4;

    localparam logic [2:0] MODE_PRESET      = 3'd0;
    localparam logic [2:0] MODE_CALIBRATE   = 3'd1;
    localparam logic [2:0] MODE_SEARCH      = 3'd2;
    localparam logic [2:0] MODE_LOCKED      = 3'd3;
    localparam logic [2:0] MODE_STANDBY     = 3'd4;
    localparam logic [2:0] MODE_FAULT       = 3'd5;
    localparam logic [2:0] MODE_RECALIBRATE = 3'd6;
    localparam logic [2:0] MODE_OFF         = 3'd7;

    typedef enum logic [2:0] {
        PRESET    = 3'd0,
        CALIBRATE = 3'd1,
        TRACK     = 3'd2,
        STANDBY   = 3'd3,
        FAULT     = 3'd4
    } state_t;

    typedef struct packed {
        state_t      state;
        logic        off;
        logic        recal;
        logic [1:0]  phase;
        logic        preset_active;
        logic [3:0]  coarse;
        logic [4:0]  fine;
        logic [3:0]  pub_coarse;
        logic [4:0]  pub_fine;
        logic [10:0] taps;
        logic        upd;
        logic        tdc_en;
        logic        line_stop;      // line_en low: a state of zeros runs the line
        logic        lock;
        logic        loss;
        logic        underflow;
        logic        overflow;
        logic        code_range;
        logic        seen;
        logic        last;
        logic        geared;
        logic        held_lock;
        logic [2:0]  reversals;
        logic [2:0]  run;
        logic [4:0]  base_even;
        logic [4:0]  base_odd;
        logic [3:0]  learn_even;
        logic [3:0]  learn_odd;
        logic [1:0]  watch;
        logic        watch_up;
        logic        watch_odd;
        logic        watch_same;
    } regs_t;

    // next state with the code words that leave for the code registers
    typedef struct packed {
        regs_t       regs;
        logic [8:0]  c;
        logic [30:0] f;
    } word_t;

    // watch of a carry in lock
    localparam logic [1:0] WATCH_IDLE   = 2'd0;
    localparam logic [1:0] WATCH_FIRST  = 2'd1;
    localparam logic [1:0] WATCH_SECOND = 2'd2;

    // state at reset, field order as in regs_t
    localparam regs_t RESET = {PRESET, 1'b0, 1'b0, 2'd0, 1'b1, 4'd0, 5'd0, 4'd0, 5'd0,
                               11'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0,
                               1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 3'd0, 3'd0,
                               5'd22, 5'd22, 4'd0, 4'd0, WATCH_IDLE, 1'b0, 1'b0, 1'b0};

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    logic rst_sync_n;

    dll_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    assign ctrl_rst_n = rst_sync_n;

    // -------------------------------------------------------------------------
    // TDC code
    // -------------------------------------------------------------------------

    regs_t       r;
    logic [3:0]  tdc_code;
    logic        tdc_underflow;
    logic        tdc_overflow;

    dll_tdc_encode tdc_encode (
        .q         (r.taps),
        .code      (tdc_code),
        .underflow (tdc_underflow),
        .overflow  (tdc_overflow)
    );

    // -------------------------------------------------------------------------
    // Start code
    // -------------------------------------------------------------------------

    // The software code comes straight from the register block, without a
    // synchroniser. It is written only while the logic is held in reset or
    // Off, or before a RECALIBRATE command, so it is static whenever it is
    // read here: in reset, Off, Preset, Recalibrate and Calibrate.
    logic [3:0] start_coarse;
    logic [4:0] start_fine;

    always_comb begin
        if (code_load) begin
            start_coarse = (load_coarse > COARSE_MAX) ? COARSE_MAX : load_coarse;
            start_fine   = load_fine;
        end else begin
            start_coarse = preset_high ? COARSE_MAX : 4'd0;
            start_fine   = preset_high ? FINE_MAX   : 5'd0;
        end
    end

    // harmonic guard
    // A software code is taken only within one coarse step of the TDC code,
    // and one step above it only up to the fine code that matches TDC/31
    // across that boundary. Further out the line can start past 1.4 periods
    // at ss_hot, where the search would lock on two periods.
    logic       load_far;
    logic [4:0] fpc_above_tdc;

    assign fpc_above_tdc = tdc_code[0] ? fpc_use_odd : fpc_use_even;
    assign load_far = (start_coarse > tdc_code + 4'd1) || (tdc_code > start_coarse + 4'd1)
                   || (start_coarse == tdc_code + 4'd1
                       && {1'b0, start_fine} + {1'b0, fpc_above_tdc} > {1'b0, FINE_MAX});

    // -------------------------------------------------------------------------
    // Next state for either decision
    // -------------------------------------------------------------------------

    function automatic logic [4:0] fine_clamp(input logic signed [7:0] value);
        if (value < 0)                           return 5'd0;
        if (value > $signed({3'b000, FINE_MAX})) return FINE_MAX;
        return value[4:0];
    endfunction

    logic loss_kept;

    assign loss_kept = loss_clear ? 1'b0 : r.loss;

    // -------------------------------------------------------------------------
    // FPC in use
    // -------------------------------------------------------------------------

    // The learned offsets apply only to the pair they were learned on. On
    // the edge after a new pair arrives they are not yet cleared, so that
    // edge carries with the new pair as written.
    assign fpc_use_even = (fpc_even == r.base_even)
                        ? fpc_even + {r.learn_even[3], r.learn_even} : fpc_even;
    assign fpc_use_odd  = (fpc_odd == r.base_odd)
                        ? fpc_odd + {r.learn_odd[3], r.learn_odd} : fpc_odd;

    // Both candidates are worked out from the present state during the cycle
    // and held in flops. The decision sampled at the next rising edge only
    // selects one, so the step, carry and clamp get a whole control cycle.
    for (genvar d = 0; d < 2; d++) begin : candidate
        localparam logic decided = 1'(d);

        regs_t n;
        word_t word;

        logic              reversal;
        logic signed [7:0] step;
        logic signed [7:0] moved;
        logic signed [7:0] carried;
        logic [3:0]        coarse_next;
        logic [4:0]        fine_next;
        logic              changed;
        logic [2:0]        reversals_next;
        logic [2:0]        run_next;
        logic [4:0]        fpc_up;
        logic [4:0]        fpc_down;
        logic              carry;
        logic              same;
        logic              verdict;
        logic              lower;
        logic              raise;
        logic [3:0]        learn_field;
        logic [4:0]        use_field;
        logic [3:0]        learn_next;

        always_comb begin
            reversal = r.seen && (decided != r.last);
            step     = (r.geared || reversal) ? 8'sd1 : 8'(STEP_WIDE);

            coarse_next = r.coarse;
            if (decided) moved = $signed({3'b000, r.fine}) + step;
            else         moved = $signed({3'b000, r.fine}) - step;
            carried = moved;

            // A carry takes the FPC field of the boundary it crosses, named
            // by the lower of its two coarse codes: up from an even code and
            // down from an odd one both cross an even boundary.
            fpc_up   = r.coarse[0] ? fpc_use_odd  : fpc_use_even;
            fpc_down = r.coarse[0] ? fpc_use_even : fpc_use_odd;

            // carry and clamp
            if (moved > $signed({3'b000, FINE_MAX})) begin
                if (r.coarse < COARSE_MAX) begin
                    coarse_next = r.coarse + 4'd1;
                    carried     = moved - $signed({3'b000, fpc_up});
                end
            end else if (moved < 0) begin
                if (r.coarse > 4'd0) begin
                    coarse_next = r.coarse - 4'd1;
                    carried     = moved + $signed({3'b000, fpc_down});
                end
            end
            fine_next = fine_clamp(carried);
            carry     = coarse_next != r.coarse;
            changed   = carry || (fine_next != r.fine);

            // A carry in lock is judged by the two decisions after it. Two
            // of the carry's own sign mean the line moved too little, so
            // the field falls. Two of the other sign mean it moved too far,
            // so the field rises and takes more fine units back next time.
            same    = decided == r.watch_up;
            verdict = r.lock && !carry && r.watch == WATCH_SECOND && same == r.watch_same;
            lower   = verdict && same;
            raise   = verdict && !same;

            learn_field = r.watch_odd ? r.learn_odd   : r.learn_even;
            use_field   = r.watch_odd ? fpc_use_odd   : fpc_use_even;
            learn_next  = learn_field;
            if (lower && learn_field != 4'(-LEARN_SPAN) && use_field > 5'd1)
                learn_next = learn_field - 4'd1;
            if (raise && learn_field != 4'(LEARN_SPAN) && use_field < FINE_MAX)
                learn_next = learn_field + 4'd1;

            // reversal and run counts
            reversals_next = r.reversals;
            if (reversal && r.geared && r.reversals < LOCK_COUNT)
                reversals_next = r.reversals + 3'd1;
            if (!r.seen || reversal)   run_next = 3'd1;
            else if (r.run < LOSS_RUN) run_next = r.run + 3'd1;
            else                       run_next = r.run;

            // A carry trades one fine step for a coarse step less FPC units,
            // which can land up to two fine steps either side of it, so the
            // decisions that follow may take a few more of the same sign. It
            // restarts the count of one sign rather than clear LOCK.
            if (coarse_next != r.coarse) run_next = 3'd0;
        end

        // modes, search and lock
        always_comb begin
            n         = r;
            n.line_stop = 1'b0;
            n.loss      = loss_kept;

            if (!enable) begin
                n     = RESET;
                n.off = 1'b1;

            end else if (recalibrate) begin
                n       = RESET;
                n.recal = 1'b1;
                n.loss  = loss_kept;

            end else begin
                n.off = 1'b0;
                case (r.state)

                    // preset or software code, taken by the code registers on upd
                    PRESET: begin
                        n.upd   = 1'b1;
                        n.phase = r.phase + 2'd1;
                        if (r.phase == PRESET_CYCLES - 2'd1) begin
                            n.phase  = 2'd0;
                            n.recal  = 1'b0;
                            n.upd    = 1'b0;
                            n.tdc_en = 1'b1;
                            n.state  = CALIBRATE;
                        end
                    end

                    // one TDC pass, taps read a cycle before tdc_en falls
                    CALIBRATE: begin
                        n.phase = r.phase + 2'd1;
                        if (r.phase == 2'd1) n.taps = q;
                        if (r.phase == 2'd2) begin
                            n.phase         = 2'd0;
                            n.tdc_en        = 1'b0;
                            n.upd           = 1'b1;
                            n.preset_active = 1'b0;
                            n.fine          = 5'd0;
                            n.pub_fine      = 5'd0;
                            n.underflow     = tdc_underflow;
                            n.overflow      = tdc_overflow;
                            n.code_range    = 1'b0;
                            if (tdc_underflow) begin
                                n.coarse     = 4'd0;
                                n.pub_coarse = 4'd0;
                                n.state      = FAULT;
                            end else if (tdc_overflow) begin
                                n.coarse     = COARSE_MAX;
                                n.pub_coarse = COARSE_MAX;
                                n.state      = FAULT;
                            end else if (code_load && !load_far) begin
                                // search from the software code in unit
                                // steps, LOCK at the first reversal
                                n.coarse     = start_coarse;
                                n.fine       = start_fine;
                                n.pub_coarse = start_coarse;
                                n.pub_fine   = start_fine;
                                n.geared     = 1'b1;
                                n.reversals  = LOCK_COUNT - 3'd1;
                                n.state      = TRACK;
                            end else begin
                                n.coarse     = tdc_code;
                                n.pub_coarse = tdc_code;
                                n.code_range = code_load;
                                n.phase      = 2'd1;
                                n.state      = TRACK;
                            end
                        end
                    end

                    // bang-bang search, dither in lock
                    TRACK: begin
                        // Standby entry keeps line_en high for one control
                        // cycle with upd low, so the update latch holds 0
                        // before the line stops.
                        if (standby) begin
                            n.upd       = 1'b0;
                            n.lock      = 1'b0;
                            n.held_lock = r.lock;
                            n.watch     = WATCH_IDLE;
                            n.state     = STANDBY;

                        // A line at the preset code can still carry edges
                        // launched before the TDC word, up to three periods
                        // long, when the word reaches the cells, so the first
                        // control cycle in Search skips its decision.
                        end else if (r.phase != 2'd0) begin
                            n.phase = 2'd0;
                            n.upd   = 1'b0;
                        end else begin
                            n.coarse    = coarse_next;
                            n.fine      = fine_next;
                            n.upd       = changed;
                            n.seen      = 1'b1;
                            n.last      = decided;
                            n.reversals = reversals_next;
                            n.run       = run_next;
                            if (reversal) n.geared = 1'b1;

                            // FPC learning
                            n.watch = WATCH_IDLE;
                            if (r.lock && carry) begin
                                n.watch     = WATCH_FIRST;
                                n.watch_up  = decided;
                                n.watch_odd = decided ? r.coarse[0] : !r.coarse[0];
                            end else if (r.lock && r.watch == WATCH_FIRST) begin
                                n.watch      = WATCH_SECOND;
                                n.watch_same = same;
                            end
                            if (r.watch_odd) n.learn_odd  = learn_next;
                            else             n.learn_even = learn_next;

                            // Publish the lower code of the last two. While
                            // the line dithers between two codes it stays put.
                            if (changed && decided) begin
                                n.pub_coarse = r.coarse;
                                n.pub_fine   = r.fine;
                            end else begin
                                n.pub_coarse = coarse_next;
                                n.pub_fine   = fine_next;
                            end

                            if (run_next >= LOSS_RUN) begin
                                n.lock      = 1'b0;
                                n.reversals = 3'd0;
                                if (r.lock) n.loss = 1'b1;
                            end else if (reversals_next >= LOCK_COUNT) begin
                                n.lock = 1'b1;
                            end
                        end
                    end

                    // line off, codes and search state held; the exit
                    // edge raises line_en and the next edge decides
                    STANDBY: begin
                        n.upd       = 1'b0;
                        n.line_stop = 1'b1;
                        if (!standby) begin
                            n.line_stop = 1'b0;
                            n.state   = TRACK;
                            if (r.held_lock) n.reversals = LOCK_COUNT - 3'd1;
                        end
                    end

                    // TDC out of range, code held and lock never asserted
                    FAULT: begin
                        n.upd  = 1'b0;
                        n.lock = 1'b0;
                    end

                    default: n = RESET;

                endcase
            end

            // a new pair from the register block restarts the learning
            n.base_even = fpc_even;
            n.base_odd  = fpc_odd;
            if (fpc_even != r.base_even) n.learn_even = 4'd0;
            if (fpc_odd != r.base_odd)   n.learn_odd  = 4'd0;
            if (fpc_even != r.base_even || fpc_odd != r.base_odd) n.watch = WATCH_IDLE;
        end

        // thermometer codes of the next state
        logic [8:0]  c_next;
        logic [30:0] f_next;

        always_comb begin
            for (int k = 0; k < 9; k++)  c_next[k] = (n.coarse > 4'(k));
            for (int k = 0; k < 31; k++) f_next[k] = (n.fine > 5'(k));
        end

        assign word = {n, c_next, f_next};
    end

    // -------------------------------------------------------------------------
    // Candidate flops and decision select
    // -------------------------------------------------------------------------

    localparam word_t WORD_RESET = {RESET, 9'd0, 31'd0};

    word_t word_up;
    word_t word_down;
    word_t word_now;
    logic  decision;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word_up   <= WORD_RESET;
            word_down <= WORD_RESET;
            decision  <= 1'b0;
        end else begin
            word_up   <= candidate[1].word;
            word_down <= candidate[0].word;
            decision  <= early;
        end
    end

    assign word_now = decision ? word_up : word_down;
    assign r        = word_now.regs;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    always_comb begin
        if (r.preset_active) begin
            coarse     = start_coarse;
            fine       = start_fine;
            coarse_pub = coarse;
            fine_pub   = fine;
        end else begin
            coarse     = r.coarse;
            fine       = r.fine;
            coarse_pub = r.pub_coarse;
            fine_pub   = r.pub_fine;
        end
    end

    always_comb begin
        if (r.off) mode = MODE_OFF;
        else begin
            case (r.state)
                PRESET:    mode = r.recal ? MODE_RECALIBRATE : MODE_PRESET;
                CALIBRATE: mode = MODE_CALIBRATE;
                TRACK:     mode = r.lock ? MODE_LOCKED : MODE_SEARCH;
                STANDBY:   mode = MODE_STANDBY;
                default:   mode = MODE_FAULT;
            endcase
        end
    end

    // names that benches probe inside the block
    state_t state;
    logic   preset_active;

    assign state         = r.state;
    assign preset_active = r.preset_active;

    assign upd        = r.upd;
    assign tdc_en     = r.tdc_en;
    assign line_en    = !r.line_stop;
    assign lock       = r.lock;
    assign loss       = r.loss;
    assign underflow  = r.underflow;
    assign overflow   = r.overflow;
    assign code_range = r.code_range;

    // Code words. The start code reaches the ports without a clock edge, so
    // the code registers hold it from reset on. It is static while it is
    // selected (see the start code above).
    logic [8:0]  start_c;
    logic [30:0] start_f;

    always_comb begin
        for (int k = 0; k < 9; k++)  start_c[k] = (start_coarse > 4'(k));
        for (int k = 0; k < 31; k++) start_f[k] = (start_fine > 5'(k));
    end

    assign c = r.preset_active ? start_c : word_now.c;
    assign f = r.preset_active ? start_f : word_now.f;

endmodule
