// -----------------------------------------------------------------------------
// dll_regs.sv : APB register block and clock domain crossings
// -----------------------------------------------------------------------------

module dll_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        clk_ctrl,
    input  logic        ctrl_rst_n,
    output logic        enable,
    output logic        standby,
    output logic        recalibrate,
    output logic        loss_clear,
    output logic [4:0]  fpc_even,
    output logic [4:0]  fpc_odd,
    output logic        code_load,
    output logic [3:0]  load_coarse,
    output logic [4:0]  load_fine,
    input  logic        lock,
    input  logic        loss,
    input  logic        underflow,
    input  logic        overflow,
    input  logic        code_range,
    input  logic [2:0]  mode,
    input  logic [3:0]  coarse,
    input  logic [4:0]  fine,
    input  logic [3:0]  coarse_pub,
    input  logic [4:0]  fine_pub
);

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_COMMAND = 4'h1;
    localparam logic [3:0] ADDR_FPC     = 4'h2;
    localparam logic [3:0] ADDR_CODE    = 4'h3;
    localparam logic [3:0] ADDR_STATUS  = 4'h4;
    localparam logic [3:0] ADDR_LIVE    = 4'h5;
    localparam logic [3:0] ADDR_PUB     = 4'h6;

    localparam logic [4:0] FPC_RESET      = 5'd22;
    localparam logic [4:0] WATCHDOG_LIMIT = 5'd16;

    // -------------------------------------------------------------------------
    // Bus resets
    // -------------------------------------------------------------------------

    // The registers keep their contents through rst_n, so software can set
    // them while the DLL is held in reset. Both sides of the crossings
    // restart on either reset, so a bus reset alone leaves no handshake
    // half done and FPC in use equal to the register.
    logic reg_rst_n;
    logic link_rst_n;
    logic bus_ctrl_rst_n;
    logic cross_rst_n;

    dll_reset_sync reg_reset_sync (
        .clk        (pclk),
        .rst_n      (presetn),
        .rst_sync_n (reg_rst_n)
    );

    dll_reset_sync link_reset_sync (
        .clk        (pclk),
        .rst_n      (presetn & rst_n),
        .rst_sync_n (link_rst_n)
    );

    // clk_ctrl side, released with dll_ctrl after rst_n
    dll_reset_sync bus_reset_sync (
        .clk        (clk_ctrl),
        .rst_n      (presetn),
        .rst_sync_n (bus_ctrl_rst_n)
    );

    assign cross_rst_n = ctrl_rst_n & bus_ctrl_rst_n;

    // -------------------------------------------------------------------------
    // Decode
    // -------------------------------------------------------------------------

    logic [3:0] index;
    logic       mapped;
    logic       writable;
    logic       access;
    logic       write_ok;

    assign index    = paddr[5:2];
    assign mapped   = (paddr[1:0] == 2'b00) && (index <= ADDR_PUB);
    assign writable = (index != ADDR_LIVE) && (index != ADDR_PUB);
    assign access   = psel && penable;
    assign pready   = 1'b1;
    assign pslverr  = access && (!mapped || (pwrite && !writable));
    assign write_ok = access && pwrite && !pslverr;

    // -------------------------------------------------------------------------
    // Control registers (pclk)
    // -------------------------------------------------------------------------

    logic       reg_enable;
    logic       reg_standby;
    logic       reg_code_load;
    logic [4:0] reg_fpc_even;
    logic [4:0] reg_fpc_odd;
    logic [3:0] reg_coarse;
    logic [4:0] reg_fine;
    logic       recal_pending;
    logic       clear_pending;
    logic       send;

    always_ff @(posedge pclk or negedge reg_rst_n) begin
        if (!reg_rst_n) begin
            reg_enable    <= 1'b1;
            reg_standby   <= 1'b0;
            reg_code_load <= 1'b0;
            reg_fpc_even  <= FPC_RESET;
            reg_fpc_odd   <= FPC_RESET;
            reg_coarse    <= 4'd0;
            reg_fine      <= 5'd0;
        end else if (write_ok) begin
            case (index)
                ADDR_CTRL: begin
                    reg_enable  <= pwdata[0];
                    reg_standby <= pwdata[1];
                end
                ADDR_FPC: begin
                    reg_fpc_even <= pwdata[4:0];
                    reg_fpc_odd  <= pwdata[12:8];
                end
                ADDR_CODE: begin
                    reg_coarse    <= pwdata[3:0];
                    reg_fine      <= pwdata[12:8];
                    reg_code_load <= pwdata[15];
                end
                default: ;
            endcase
        end
    end

    // commands wait for the word crossing, which restarts on either reset
    always_ff @(posedge pclk or negedge link_rst_n) begin
        if (!link_rst_n) begin
            recal_pending <= 1'b0;
            clear_pending <= 1'b0;
        end else begin
            if (send) begin
                recal_pending <= 1'b0;
                clear_pending <= 1'b0;
            end
            if (write_ok && index == ADDR_COMMAND && pwdata[0]) recal_pending <= 1'b1;
            if (write_ok && index == ADDR_STATUS && pwdata[1])  clear_pending <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Level crossings into clk_ctrl
    // -------------------------------------------------------------------------

    logic [1:0] enable_sync;
    logic [1:0] standby_sync;

    // The ENABLE synchroniser has no reset. dll_ctrl acts only from the
    // third clk_ctrl edge after rst_n rises, and the two edges before it
    // fill the synchroniser with the register, so an rst_n pulse with
    // ENABLE 0 goes straight to Off. A reset value of 1 ran Preset and one
    // cycle of Calibrate first.
    always_ff @(posedge clk_ctrl) enable_sync <= {enable_sync[0], reg_enable};

    always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
        if (!ctrl_rst_n) standby_sync <= 2'b00;
        else             standby_sync <= {standby_sync[0], reg_standby};
    end

    assign enable  = enable_sync[1];
    assign standby = standby_sync[1];

    // -------------------------------------------------------------------------
    // Word crossing into clk_ctrl
    // -------------------------------------------------------------------------

    // Both FPC fields and the commands cross as one word with a request and
    // acknowledge toggle. The word is held until the acknowledge returns, and
    // a write made meanwhile is sent after it, so the bus never waits on
    // clk_ctrl and a stopped clock cannot hang a transfer. FPC in use is the
    // pair of the last word taken, so a carry never sees one field new and
    // the other old.
    typedef struct packed {
        logic [4:0] fpc_even;
        logic [4:0] fpc_odd;
        logic       recal;
        logic       clear;
    } word_t;

    localparam word_t WORD_RESET = {FPC_RESET, FPC_RESET, 1'b0, 1'b0};

    word_t      sent;
    logic       held_recal;
    logic       held_clear;
    logic [4:0] held_fpc_even;
    logic [4:0] held_fpc_odd;
    logic       word_request;
    logic       word_ack;
    logic [1:0] word_ack_sync;
    logic [1:0] word_request_sync;
    logic       arrive;
    logic       changed;

    // An FPC_ODD of 0 stands for FPC_EVEN. The bus has no byte strobes, and
    // a write of one value in the older format leaves FPC_ODD at 0, which
    // would make every odd carry a jump of a whole coarse step. The register
    // reads back as written.
    logic [4:0] use_fpc_odd;

    assign use_fpc_odd = (reg_fpc_odd == 5'd0) ? reg_fpc_even : reg_fpc_odd;
    assign changed     = (reg_fpc_even != sent.fpc_even) || (use_fpc_odd != sent.fpc_odd);
    assign send        = (word_ack_sync[1] == word_request)
                      && (changed || recal_pending || clear_pending);

    always_ff @(posedge pclk or negedge link_rst_n) begin
        if (!link_rst_n) begin
            sent          <= WORD_RESET;
            word_request  <= 1'b0;
            word_ack_sync <= 2'b00;
        end else begin
            word_ack_sync <= {word_ack_sync[0], word_ack};
            if (send) begin
                sent.fpc_even <= reg_fpc_even;
                sent.fpc_odd  <= use_fpc_odd;
                sent.recal    <= sent.recal ^ recal_pending;
                sent.clear    <= sent.clear ^ clear_pending;
                word_request  <= !word_request;
            end
        end
    end

    always_ff @(posedge clk_ctrl or negedge cross_rst_n) begin
        if (!cross_rst_n) begin
            word_request_sync <= 2'b00;
            word_ack          <= 1'b0;
            held_recal        <= 1'b0;
            held_clear        <= 1'b0;
            held_fpc_even     <= FPC_RESET;
            held_fpc_odd      <= FPC_RESET;
        end else begin
            word_request_sync <= {word_request_sync[0], word_request};
            if (arrive) begin
                word_ack      <= word_request_sync[1];
                held_recal    <= sent.recal;
                held_clear    <= sent.clear;
                held_fpc_even <= sent.fpc_even;
                held_fpc_odd  <= sent.fpc_odd;
            end
        end
    end

    assign arrive      = word_request_sync[1] != word_ack;
    assign recalibrate = arrive && (sent.recal != held_recal);
    assign loss_clear  = arrive && (sent.clear != held_clear);
    assign fpc_even    = held_fpc_even;
    assign fpc_odd     = held_fpc_odd;

    // -------------------------------------------------------------------------
    // Software start code into clk_ctrl
    // -------------------------------------------------------------------------

    // Static while dll_ctrl reads it (doc/notes/logic_regs.rst, section 4),
    // so it goes across without a synchroniser.
    assign code_load   = reg_code_load;
    assign load_coarse = reg_coarse;
    assign load_fine   = reg_fine;

    // -------------------------------------------------------------------------
    // Status crossing into pclk
    // -------------------------------------------------------------------------

    // A snapshot of the status and both codes is taken in clk_ctrl on each
    // request and copied on pclk once its acknowledge returns, so a read never
    // mixes two words. The next request follows at once.
    localparam int SNAP_WIDTH = 26;

    logic [SNAP_WIDTH-1:0] snapshot;
    logic [SNAP_WIDTH-1:0] shadow;
    logic                  snap_request;
    logic                  snap_ack;
    logic [1:0]            snap_request_sync;
    logic [1:0]            snap_ack_sync;

    always_ff @(posedge clk_ctrl or negedge cross_rst_n) begin
        if (!cross_rst_n) begin
            snap_request_sync <= 2'b00;
            snap_ack          <= 1'b0;
            snapshot          <= '0;
        end else begin
            snap_request_sync <= {snap_request_sync[0], snap_request};
            if (snap_request_sync[1] != snap_ack) begin
                snap_ack <= snap_request_sync[1];
                snapshot <= {code_range, lock, loss, underflow, overflow, mode,
                             coarse, fine, coarse_pub, fine_pub};
            end
        end
    end

    always_ff @(posedge pclk or negedge link_rst_n) begin
        if (!link_rst_n) begin
            snap_request  <= 1'b0;
            snap_ack_sync <= 2'b00;
            shadow        <= '0;
        end else begin
            snap_ack_sync <= {snap_ack_sync[0], snap_ack};
            if (snap_ack_sync[1] == snap_request) begin
                shadow       <= snapshot;
                snap_request <= !snap_request;
            end
        end
    end

    // -------------------------------------------------------------------------
    // No-clock watchdog
    // -------------------------------------------------------------------------

    logic       beat;
    logic [2:0] beat_sync;
    logic [4:0] idle_count;
    logic       no_clock;

    // The beat runs from the raw reset so that it toggles from the first
    // clk_ctrl edge. Its release can be metastable, which the pclk
    // synchroniser absorbs like any other beat edge.
    always_ff @(posedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) beat <= 1'b0;
        else        beat <= !beat;
    end

    always_ff @(posedge pclk or negedge link_rst_n) begin
        if (!link_rst_n) begin
            beat_sync  <= 3'b000;
            idle_count <= 5'd0;
        end else begin
            beat_sync <= {beat_sync[1:0], beat};
            if (beat_sync[2] != beat_sync[1])  idle_count <= 5'd0;
            else if (idle_count != WATCHDOG_LIMIT) idle_count <= idle_count + 5'd1;
        end
    end

    assign no_clock = idle_count == WATCHDOG_LIMIT;

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    logic       status_lock;
    logic       status_loss;
    logic       status_underflow;
    logic       status_overflow;
    logic       status_code_range;
    logic [2:0] status_mode;
    logic [8:0] status_live;
    logic [8:0] status_pub;
    logic       busy;

    assign {status_code_range, status_lock, status_loss, status_underflow, status_overflow,
            status_mode, status_live, status_pub} = shadow;
    assign busy = (word_ack_sync[1] != word_request) || changed || recal_pending
               || clear_pending;

    always_comb begin
        prdata = 32'd0;
        if (access && !pwrite && mapped) begin
            case (index)
                ADDR_CTRL:   prdata = {30'd0, reg_standby, reg_enable};
                ADDR_FPC:    prdata = {19'd0, reg_fpc_odd, 3'd0, reg_fpc_even};
                ADDR_CODE:   prdata = {16'd0, reg_code_load, 2'd0, reg_fine, 4'd0, reg_coarse};
                ADDR_STATUS: prdata = {21'd0, status_mode, 1'b0, status_code_range, busy, no_clock,
                                       status_overflow, status_underflow, status_loss,
                                       status_lock && !no_clock};
                ADDR_LIVE:   prdata = {19'd0, status_live[4:0], 4'd0, status_live[8:5]};
                ADDR_PUB:    prdata = {19'd0, status_pub[4:0], 4'd0, status_pub[8:5]};
                default:     prdata = 32'd0;
            endcase
        end
    end

endmodule
