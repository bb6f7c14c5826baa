// Hodtherm logic bench
`timescale 1ns / 1ps

module hod_logic_tb;

    real         temp_c;
    logic        stop_fast, stop_slow;
    logic        rst_n, start;
    logic [2:0]  nsel;
    logic [4:0]  trim;
    logic [13:0] code;
    logic        ready, ovf;

    hod_model dut (.*);

    int checks = 0;
    int failures = 0;
    int fast_edges;
    int slow_edges;

    localparam logic [1:0] WARMUP = 2'd0;
    localparam logic [1:0] WINDOW = 2'd1;
    localparam logic [1:0] CLOSING = 2'd2;
    localparam logic [1:0] DONE = 2'd3;
    localparam int NOMINAL_WORD = 14;

    // Count the rings' edges
    initial begin
        fast_edges = 0;
        slow_edges = 0;
    end

    always @(posedge dut.clk_fast)
        fast_edges <= fast_edges + 1;

    always @(posedge dut.clk_slow)
        slow_edges <= slow_edges + 1;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    function automatic int window_cycles(input logic [2:0] select);
        return 8 << ((select > 3'd5) ? 5 : select);
    endfunction

    function automatic real expected_code(input logic [2:0] select);
        return window_cycles(select) * dut.period_slow_ns / dut.period_fast_ns;
    endfunction

    // Wait for one level of ready, bounded in time
    // The forked waits read module variables: in Verilator 5.046 a forked
    // branch that reads an automatic task variable dereferences a null
    // pointer once the task has run.
    logic awaited_level;
    real  awaited_limit_ns;
    int   awaited_edges;

    task automatic wait_ready(input logic level, input real limit_ns, output bit seen);
        awaited_level = level;
        awaited_limit_ns = limit_ns;
        fork
            wait (ready === awaited_level);
            #(awaited_limit_ns);
        join_any
        disable fork;
        seen = (ready === level);
    endtask

    // Wait for slow edges, bounded in case the ring has stopped
    task automatic wait_slow_edges(input int count);
        awaited_edges = slow_edges + count;
        awaited_limit_ns = (count + 2) * dut.period_slow_ns;
        fork
            wait (slow_edges >= awaited_edges);
            #(awaited_limit_ns);
        join_any
        disable fork;
    endtask

    // Longest wait for ready
    // A conversion takes 6 + N slow periods and about 3 to close; a dead
    // slow ring is caught after 1024 fast periods, or, inside the window,
    // when the count saturates.
    function automatic real ready_limit_ns(input logic [2:0] select);
        return (window_cycles(select) + 20) * dut.period_slow_ns + 17000.0 * dut.period_fast_ns;
    endfunction

    // Check that the rings stay still
    task automatic check_rings_still(input string what);
        int fast_before, slow_before;
        fast_before = fast_edges;
        slow_before = slow_edges;
        #(2.0 * dut.period_slow_ns);
        check(fast_edges == fast_before && slow_edges == slow_before,
              $sformatf("%s: rings stopped (%0d fast, %0d slow edges)", what,
                        fast_edges - fast_before, slow_edges - slow_before));
    endtask

    // Run one conversion to ready
    task automatic convert(input logic [2:0] select, input string what,
                           output bit seen, output int result, output real expected);
        nsel = select;
        #($urandom_range(100, 1000) / 10.0);
        start = 1'b1;
        #20;
        check(dut.ring_en === 1'b1 && ready === 1'b0, {what, ": start raises ring_en, ready low"});
        wait_ready(1'b1, ready_limit_ns(select), seen);
        #1;
        result = int'(code);
        expected = expected_code(select);
        check(seen, {what, ": ready rises"});
    endtask

    // Drop start and check the idle state
    task automatic finish_conversion(input string what);
        start = 1'b0;
        #20;
        check(ready === 1'b0 && ovf === 1'b0 && code === 14'd0 && dut.ring_en === 1'b0,
              {what, ": start low clears ready, ovf, code and ring_en"});
        check_rings_still({what, ": idle"});
    endtask

    // Run a whole conversion and judge its code
    task automatic convert_and_check(input logic [2:0] select, input string what);
        bit seen;
        int result;
        real expected;
        convert(select, what, seen, result, expected);
        check(seen && ovf === 1'b0, {what, ": ready without ovf"});
        check(result >= expected - 1.0 && result <= expected + 1.0,
              $sformatf("%s: code %0d against N T_slow/T_fast %.2f", what, result, expected));
        $display("%s: N %0d code %0d expected %.2f", what, window_cycles(select), result, expected);

        // Hold while start stays high
        check(dut.ring_en === 1'b0, {what, ": ring_en low once ready"});
        check_rings_still({what, ": ready"});
        check(ready === 1'b1 && ovf === 1'b0 && int'(code) == result, {what, ": ready and code held"});
        finish_conversion(what);
    endtask

    // Bring a conversion to one phase
    // After start the reset synchroniser releases at slow edge 2, warm-up
    // ends at edge 3 and the window at edge 3 + N; closing waits for the
    // acknowledge, about 3 edges.
    task automatic reach_phase(input logic [1:0] phase, input logic [2:0] select);
        bit seen;
        nsel = select;
        start = 1'b1;
        case (phase)
            WARMUP:  wait_slow_edges(2);
            WINDOW:  wait_slow_edges(3 + window_cycles(select) / 2);
            CLOSING: wait_slow_edges(4 + window_cycles(select));
            default: begin
                wait_ready(1'b1, ready_limit_ns(select), seen);
                check(seen, "done reached: ready");
            end
        endcase
        #($urandom_range(0, 5000) / 10.0);
        check(dut.control.phase === phase,
              $sformatf("phase %0d reached (in %0d)", phase, dut.control.phase));
    endtask

    // Stop a ring at a chosen moment and wait for the watchdog
    task automatic watchdog(input bit fast, input int after_slow_edges, input logic [2:0] select,
                            input bit saturates, input string what);
        bit seen;
        nsel = select;
        #($urandom_range(100, 1000) / 10.0);
        start = 1'b1;
        if (after_slow_edges == 0) begin
            stop_fast = fast;
            stop_slow = !fast;
        end else begin
            wait_slow_edges(after_slow_edges);
            #(0.3 * dut.period_slow_ns);
            stop_fast = fast;
            stop_slow = !fast;
        end
        wait_ready(1'b1, ready_limit_ns(select), seen);
        #1;
        check(seen && ovf === 1'b1, {what, ": ready and ovf rise"});
        if (saturates)
            check(code == 14'd16383, $sformatf("%s: code saturates (%0d)", what, code));
        check(dut.ring_en === 1'b0, {what, ": ring_en falls"});
        stop_fast = 1'b0;
        stop_slow = 1'b0;
        check_rings_still({what, ": rings stop"});
        finish_conversion(what);
    endtask

    // ---- main run ---------------------------------------------------------

    logic [1:0] phases[4] = '{WARMUP, WINDOW, CLOSING, DONE};
    string phase_names[4] = '{"warm-up", "window", "closing", "done"};
    real temperatures[3] = '{0.0, 35.0, 70.0};
    int words[3] = '{0, NOMINAL_WORD, 31};

    task automatic main_run();
        int codes[3];
        bit seen;
        int result;
        real expected;

        // Every window length at 27 degC
        for (int select = 0; select < 8; select++)
            convert_and_check(3'(select), $sformatf("nsel %0d", select));

        // Both ends of the temperature range
        foreach (temperatures[index]) begin
            temp_c = temperatures[index];
            convert_and_check(3'd0, $sformatf("%.0f degC, nsel 0", temp_c));
            convert_and_check(3'd5, $sformatf("%.0f degC, nsel 5", temp_c));
        end
        temp_c = 27.0;

        // Trim pins held at three words
        foreach (words[index]) begin
            trim = 5'(words[index]);
            convert(3'd3, $sformatf("word %0d", words[index]), seen, result, expected);
            check(ovf === 1'b0 && result >= expected - 1.0 && result <= expected + 1.0,
                  $sformatf("word %0d: code %0d against %.2f", words[index], result, expected));
            $display("word %0d: code %0d expected %.2f", words[index], result, expected);
            codes[index] = result;
            finish_conversion($sformatf("word %0d", words[index]));
        end
        check(codes[0] < codes[1] && codes[1] < codes[2],
              $sformatf("the code follows the word: %0d, %0d, %0d", codes[0], codes[1], codes[2]));
        trim = 5'(NOMINAL_WORD);

        // Watchdogs: each ring stopped from the start and at later moments
        watchdog(1'b1, 0, 3'd0, 1'b0, "fast ring stopped from the start");
        watchdog(1'b1, 10, 3'd2, 1'b0, "fast ring stopped in the window");
        watchdog(1'b0, 0, 3'd0, 1'b0, "slow ring stopped from the start");
        watchdog(1'b0, 2, 3'd0, 1'b0, "slow ring stopped in warm-up");
        watchdog(1'b0, 10, 3'd3, 1'b1, "slow ring stopped in the window");
        watchdog(1'b0, 12, 3'd0, 1'b0, "slow ring stopped while closing");

        // Start dropped in every phase, then a clean conversion
        foreach (phases[index]) begin
            reach_phase(phases[index], 3'd0);
            finish_conversion({"start dropped in ", phase_names[index]});
            convert_and_check(3'd0, {"after start dropped in ", phase_names[index]});
        end

        // Reset in every phase, then a clean conversion
        foreach (phases[index]) begin
            reach_phase(phases[index], 3'd1);
            rst_n = 1'b0;
            #20;
            check(ready === 1'b0 && ovf === 1'b0 && code === 14'd0 && dut.ring_en === 1'b0,
                  {"reset in ", phase_names[index], ": outputs low"});
            start = 1'b0;
            #(dut.period_slow_ns);
            rst_n = 1'b1;
            #20;
            check_rings_still({"reset in ", phase_names[index]});
            convert_and_check(3'd1, {"after reset in ", phase_names[index]});
        end

        // Reset released while start is already high
        rst_n = 1'b0;
        start = 1'b1;
        #(dut.period_slow_ns);
        check(dut.ring_en === 1'b0, "start high under reset: rings off");
        rst_n = 1'b1;
        wait_ready(1'b1, ready_limit_ns(nsel), seen);
        #1;
        expected = expected_code(nsel);
        check(seen && ovf === 1'b0 && code >= expected - 1.0 && code <= expected + 1.0,
              $sformatf("reset released under start: code %0d against %.2f", code, expected));
        finish_conversion("reset released under start");
    endtask

    // ---- overflow run -----------------------------------------------------

    // Parameters whose N=256 count passes 16383: the code saturates with
    // ovf, and a short window still reads true
    task automatic overflow_run();
        bit seen;
        int result;
        real expected;
        convert(3'd5, "overflow", seen, result, expected);
        check(expected > 16384.0,
              $sformatf("overflow: the parameters give N T_slow/T_fast %.1f, above 16383", expected));
        check(seen && ovf === 1'b1 && result == 16383,
              $sformatf("overflow: code %0d with ovf %b", result, ovf));
        check(dut.ring_en === 1'b0, "overflow: ring_en falls");
        $display("overflow: N 256 code %0d ovf %b expected %.2f", result, ovf, expected);
        finish_conversion("overflow");

        convert_and_check(3'd0, "overflow parameters, nsel 0");
    endtask

    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "hod_logic_tb: give +mode=main or +mode=overflow");

        // Reset, idle
        temp_c = 27.0;
        stop_fast = 1'b0;
        stop_slow = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        nsel = 3'd0;
        trim = 5'(NOMINAL_WORD);
        #100;
        rst_n = 1'b1;
        #20;
        check(ready === 1'b0 && ovf === 1'b0 && code === 14'd0 && dut.ring_en === 1'b0,
              "idle after reset: outputs low, ring_en low");
        check_rings_still("idle after reset");

        if (mode == "main")
            main_run();
        else if (mode == "overflow")
            overflow_run();
        else
            $fatal(1, "hod_logic_tb: unknown mode %s", mode);

        $display("LOGIC CHECKS %0d FAILURES %0d", checks, failures);
        $finish;
    end

endmodule
