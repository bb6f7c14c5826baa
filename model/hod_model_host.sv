// Hodtherm model conversion host
`timescale 1ns / 1ps

module hod_model_host;

    real         temp_c;
    logic        stop_fast = 1'b0;
    logic        stop_slow = 1'b0;
    logic        rst_n, start;
    logic [2:0]  nsel;
    logic [4:0]  trim;
    logic [13:0] code;
    logic        ready, ovf;

    hod_model model (.*);

    // Count the window without saturation
    // The product's counter stops at 16383; this one counts the same gated
    // edges on, for the count a wider counter would give. At a rising edge
    // the window flop still holds its value from before the edge, which is
    // what the clock gate has latched.
    longint wide_count;
    initial
        wide_count = 0;
    always @(posedge model.clk_fast)
        if (model.control.window_fast === 1'b1)
            wide_count <= wide_count + 1;

    // Run one conversion
    // Reset, hold the word for the settle time, raise start, and wait for
    // ready at most the host's time-out in simulated time.
    initial begin : conversion
        int word, length;
        logic [2:0] select;
        real timeout_ns, settle_ns, began_ns, ended_ns;
        string status;
        if (!$value$plusargs("temp_c=%f", temp_c))
            $fatal(1, "hod_model_host: give +temp_c=DEGC");
        if (!$value$plusargs("word=%d", word) || word < 0 || word > 31)
            $fatal(1, "hod_model_host: give +word=0..31");
        if (!$value$plusargs("n=%d", length))
            $fatal(1, "hod_model_host: give +n=8..256");
        if (!$value$plusargs("timeout_ns=%f", timeout_ns) || timeout_ns <= 0.0)
            $fatal(1, "hod_model_host: give +timeout_ns=NS");
        if (!$value$plusargs("settle_ns=%f", settle_ns) || settle_ns < 0.0)
            $fatal(1, "hod_model_host: give +settle_ns=NS");
        case (length)
            8:       select = 0;
            16:      select = 1;
            32:      select = 2;
            64:      select = 3;
            128:     select = 4;
            256:     select = 5;
            default: $fatal(1, "hod_model_host: N=%0d is not 8, 16, 32, 64, 128 or 256", length);
        endcase

        rst_n = 1'b0;
        start = 1'b0;
        nsel = select;
        trim = 5'(word);
        #100 rst_n = 1'b1;
        if (settle_ns > 0.0)
            #(settle_ns);
        start = 1'b1;
        began_ns = $realtime;
        fork
            wait (ready === 1'b1);
            #(timeout_ns);
        join_any
        disable fork;
        ended_ns = $realtime;

        // Read a nanosecond later, once the code's assignments have settled
        #1;
        status = (ready === 1'b1) ? "ok" : "timeout";

        // Report in the host's words
        $display("hod_model_host: word %0d n %0d code %0d ovf %0d status %s wide %0d time_ns %.3f period_fast_ns %.6f period_slow_ns %.6f",
            word, length, code, ovf, status, wide_count, ended_ns - began_ns,
            model.period_fast_ns, model.period_slow_ns);
        $finish;
    end

endmodule
