// Hodtherm conversion control
`timescale 1ns / 1ps

module hod_ctrl (
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  nsel,
    input  logic        clk_fast,
    input  logic        clk_slow,
    output logic        ring_en,
    output logic [13:0] code,
    output logic        ready,
    output logic        ovf
);

    // One slow period after the reset synchroniser's two: from the live
    // operating point only the rings' first period differs from the settled
    // ratio (design notes, "Conversions from the operating point").
    localparam int WARMUP_CYCLES = 1;
    localparam int CLOSE_TIMEOUT_CYCLES = 8;
    localparam int IDLE_TIMEOUT_BITS = 11;

    typedef enum logic [1:0] {
        WARMUP,
        WINDOW,
        CLOSING,
        DONE
    } phase_t;

    logic clear_n;
    logic [1:0] slow_reset_sync, fast_reset_sync;
    logic slow_run_n, fast_run_n;

    logic [7:0] last_cycle;
    logic [7:0] slow_count;
    phase_t phase;
    logic window, acknowledged, done, fast_dead;
    logic [1:0] acknowledge_sync;

    logic [1:0] window_sync;
    logic window_fast;
    logic count_clock;
    logic [14:0] count;
    logic overflow;
    logic idle_clear_n;
    logic [IDLE_TIMEOUT_BITS-1:0] idle_count;
    logic timed_out;

    assign clear_n = rst_n & start;

    // Release reset in each domain
    always_ff @(posedge clk_slow or negedge clear_n)
        if (!clear_n)
            slow_reset_sync <= '0;
        else
            slow_reset_sync <= {slow_reset_sync[0], 1'b1};

    always_ff @(posedge clk_fast or negedge clear_n)
        if (!clear_n)
            fast_reset_sync <= '0;
        else
            fast_reset_sync <= {fast_reset_sync[0], 1'b1};

    assign slow_run_n = slow_reset_sync[1];
    assign fast_run_n = fast_reset_sync[1];

    // Decode window length
    always_comb
        case (nsel)
            3'd0:    last_cycle = 8'd7;
            3'd1:    last_cycle = 8'd15;
            3'd2:    last_cycle = 8'd31;
            3'd3:    last_cycle = 8'd63;
            3'd4:    last_cycle = 8'd127;
            default: last_cycle = 8'd255;
        endcase

    // Return the fast window to the slow domain
    always_ff @(posedge clk_slow or negedge slow_run_n)
        if (!slow_run_n)
            acknowledge_sync <= '0;
        else
            acknowledge_sync <= {acknowledge_sync[0], window_fast};

    // Sequence warm-up, window and close
    // A window whose acknowledge never rose, or never fell within
    // CLOSE_TIMEOUT_CYCLES, had no fast ring: end it with the dead flag.
    always_ff @(posedge clk_slow or negedge slow_run_n)
        if (!slow_run_n) begin
            phase        <= WARMUP;
            slow_count   <= '0;
            window       <= 1'b0;
            acknowledged <= 1'b0;
            done         <= 1'b0;
            fast_dead    <= 1'b0;
        end else begin
            case (phase)
                WARMUP:
                    if (slow_count == 8'(WARMUP_CYCLES - 1)) begin
                        slow_count <= '0;
                        window     <= 1'b1;
                        phase      <= WINDOW;
                    end else
                        slow_count <= slow_count + 8'd1;

                WINDOW: begin
                    if (acknowledge_sync[1])
                        acknowledged <= 1'b1;
                    if (slow_count == last_cycle) begin
                        slow_count <= '0;
                        window     <= 1'b0;
                        phase      <= CLOSING;
                    end else
                        slow_count <= slow_count + 8'd1;
                end

                CLOSING:
                    if (!acknowledged || slow_count == 8'(CLOSE_TIMEOUT_CYCLES - 1)) begin
                        done      <= 1'b1;
                        fast_dead <= 1'b1;
                        phase     <= DONE;
                    end else if (!acknowledge_sync[1]) begin
                        done  <= 1'b1;
                        phase <= DONE;
                    end else
                        slow_count <= slow_count + 8'd1;

                default: ;
            endcase
        end

    // Synchronise the window
    always_ff @(posedge clk_fast or negedge fast_run_n)
        if (!fast_run_n)
            window_sync <= '0;
        else
            window_sync <= {window_sync[0], window};

    assign window_fast = window_sync[1];

    // Gate the counter clock
    // The enable changes only while clk_fast is high, after the synchroniser
    // and the ripple have settled, and the gate latches it while low.
    hod_clock_gate count_gate (
        .clock(clk_fast),
        .enable(window_fast & ~overflow),
        .gated_clock(count_clock)
    );

    // Count fast edges
    // Ripple stages keep the clock load at about two flops. Bit 14 is the
    // overflow flag: it stops the gate, so the count saturates.
    hod_ripple_counter #(.WIDTH(15)) counter (
        .clock(count_clock),
        .clear_n(fast_run_n),
        .count(count)
    );

    assign overflow = count[14];

    // Time the fast ring outside the window
    // 2**(IDLE_TIMEOUT_BITS-1) fast cycles with the window shut and the
    // conversion not done means the slow ring has stopped.
    assign idle_clear_n = fast_run_n & ~window_fast & ~done;

    hod_ripple_counter #(.WIDTH(IDLE_TIMEOUT_BITS)) idle_timer (
        .clock(clk_fast),
        .clear_n(idle_clear_n),
        .count(idle_count)
    );

    always_ff @(posedge idle_count[IDLE_TIMEOUT_BITS-1] or negedge fast_run_n)
        if (!fast_run_n)
            timed_out <= 1'b0;
        else
            timed_out <= 1'b1;

    // Drive outputs
    assign ready   = done | overflow | timed_out;
    assign ovf     = fast_dead | overflow | timed_out;
    assign ring_en = clear_n & ~ready;
    assign code    = overflow ? 14'h3fff : (ready ? count[13:0] : 14'd0);

endmodule
