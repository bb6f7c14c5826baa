// Hodtherm control smoke test
`timescale 1ns / 1ps

module hod_ctrl_tb;

    logic        rst_n, start;
    logic [2:0]  nsel;
    logic        clk_fast, clk_slow;
    logic        ring_en, ready, ovf;
    logic [13:0] code;

    real fast_half = 250.0;
    real slow_half = 7000.0;
    bit  fast_alive = 1'b1;
    bit  slow_alive = 1'b1;
    bit  free_running = 1'b0;

    int passes = 0;
    int failures = 0;

    hod_ctrl dut (.*);

    // Model the rings
    // A ring runs while ring_en is high (or always, when free running) and
    // freezes at its level when it dies.
    always begin
        wait ((ring_en || free_running) && fast_alive);
        #(fast_half);
        if ((ring_en || free_running) && fast_alive)
            clk_fast = ~clk_fast;
    end

    always begin
        wait ((ring_en || free_running) && slow_alive);
        #(slow_half);
        if ((ring_en || free_running) && slow_alive)
            clk_slow = ~clk_slow;
    end

    task automatic check(input bit condition, input string what);
        if (condition)
            passes++;
        else begin
            failures++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // Icarus 13 misreads $isunknown of a concatenation: reduce instead
    function automatic bit known_outputs();
        return (^{ring_en, code, ready, ovf}) !== 1'bx;
    endfunction

    function automatic int window_cycles(input logic [2:0] select);
        return 8 << ((select > 3'd5) ? 5 : select);
    endfunction

    // Wait for ready, bounded in steps of one fast half period
    task automatic wait_ready(input int max_steps, output bit seen);
        seen = 1'b0;
        for (int step = 0; step < max_steps; step++) begin
            if (ready === 1'b1) begin
                seen = 1'b1;
                break;
            end
            #(fast_half);
        end
    endtask

    // Run one conversion at a period ratio
    task automatic convert(input real ratio, input logic [2:0] select,
                           output bit seen, output int result, output bit overflowed);
        slow_half = fast_half * ratio;
        nsel = select;
        #(100.0 + $urandom_range(0, 1000) / 10.0);
        start = 1'b1;
        wait_ready(int'(2.0 * (ratio * (window_cycles(select) + 40) + 20000.0)), seen);
        #(fast_half);
        result = code;
        overflowed = ovf;
    endtask

    // Allow 20 ns for the reset to reach the outputs through gates
    task automatic finish_conversion(input string name);
        start = 1'b0;
        #20;
        check(ready === 1'b0 && ovf === 1'b0 && code === 14'd0 && ring_en === 1'b0,
              {name, ": start low clears ready, ovf, code and ring_en"});
        #(4.0 * slow_half);
    endtask

    initial begin
        bit seen, overflowed;
        int result, expected_low, expected_high;
        real ratio;
        static real ratios[5] = '{5.0, 7.3, 17.31, 31.7, 59.9};

        // Reset with every other input unknown
        rst_n = 1'b0;
        start = 1'bx;
        nsel = 3'bx;
        clk_fast = 1'bx;
        clk_slow = 1'bx;
        #5;
        check(known_outputs(), "reset: no unknown output");
        check(ring_en === 1'b0 && ready === 1'b0 && ovf === 1'b0 && code === 14'd0,
              "reset: outputs low");
        $display("reset: ring_en=%b ready=%b ovf=%b code=%b", ring_en, ready, ovf, code);

        start = 1'b0;
        clk_fast = 1'b0;
        clk_slow = 1'b0;
        #20;
        rst_n = 1'b1;
        #20;
        check(known_outputs() && ring_en === 1'b0,
              "idle: known outputs, rings off");
        $display("idle: ring_en=%b ready=%b ovf=%b code=%b", ring_en, ready, ovf, code);

        // Sweep ratio and window length
        foreach (ratios[ratio_index]) begin
            ratio = ratios[ratio_index];
            for (int select = 0; select < 8; select++) begin
                convert(ratio, 3'(select), seen, result, overflowed);
                expected_low = int'($floor(window_cycles(3'(select)) * ratio)) - 1;
                expected_high = int'($ceil(window_cycles(3'(select)) * ratio)) + 1;
                check(seen, $sformatf("ratio %0.2f nsel %0d: ready", ratio, select));
                check(ring_en === 1'b0, $sformatf("ratio %0.2f nsel %0d: rings stopped", ratio, select));
                check(!overflowed, $sformatf("ratio %0.2f nsel %0d: no ovf", ratio, select));
                check(result >= expected_low && result <= expected_high,
                      $sformatf("ratio %0.2f nsel %0d: code %0d in %0d..%0d",
                                ratio, select, result, expected_low, expected_high));
                $display("ratio %6.2f nsel %0d N %3d: code %5d expected %8.1f",
                         ratio, select, window_cycles(3'(select)), result,
                         window_cycles(3'(select)) * ratio);
                finish_conversion("sweep");
            end
        end

        // Hold the result while start stays high, clocks free running
        free_running = 1'b1;
        convert(17.31, 3'd1, seen, result, overflowed);
        #(3000.0 * fast_half);
        check(seen && ready === 1'b1 && ovf === 1'b0 && code == result,
              "hold: ready, code and ovf steady for 1500 fast cycles after the end");
        finish_conversion("hold");
        free_running = 1'b0;

        // Saturate the counter
        convert(70.0, 3'd5, seen, result, overflowed);
        check(seen && overflowed && result == 16383, $sformatf("saturation: ovf and code 16383 (code %0d)", result));
        finish_conversion("saturation");

        convert(63.9, 3'd7, seen, result, overflowed);
        check(seen && !overflowed && result >= 16357 && result <= 16360,
              $sformatf("just below saturation: code %0d, no ovf", result));
        finish_conversion("below saturation");

        // Abort by reset and by start
        slow_half = 17.31 * fast_half;
        start = 1'b1;
        #(20.0 * slow_half);
        rst_n = 1'b0;
        #20;
        check(ring_en === 1'b0 && ready === 1'b0 && ovf === 1'b0 && code === 14'd0,
              "rst_n low mid-conversion clears outputs");
        rst_n = 1'b1;
        #(20.0 * slow_half);
        start = 1'b0;
        #20;
        check(ring_en === 1'b0 && ready === 1'b0, "start low mid-conversion stops the rings");
        #(4.0 * slow_half);

        convert(17.31, 3'd0, seen, result, overflowed);
        check(seen && !overflowed && result >= 137 && result <= 140,
              $sformatf("after abort: code %0d", result));
        finish_conversion("after abort");

        // Kill rings by slow edge count
        // After start, reset is released at slow edge 2, the window opens at
        // edge 6 and, for N = 8, closes at edge 14.

        // Dead fast ring from the start
        fast_alive = 1'b0;
        convert(17.31, 3'd0, seen, result, overflowed);
        check(seen && overflowed, "fast ring dead from the start: ready and ovf");
        finish_conversion("fast dead");
        fast_alive = 1'b1;

        // Fast ring dies inside the window
        fork
            convert(17.31, 3'd2, seen, result, overflowed);
            begin
                repeat (10) @(posedge clk_slow);
                fast_alive = 1'b0;
            end
        join
        check(seen && overflowed, "fast ring dies in the window: ready and ovf");
        finish_conversion("fast dies");
        fast_alive = 1'b1;

        // Dead slow ring from the start
        slow_alive = 1'b0;
        fork
            convert(17.31, 3'd0, seen, result, overflowed);
        join
        check(seen && overflowed, "slow ring dead from the start: ready and ovf");
        finish_conversion("slow dead");
        slow_alive = 1'b1;

        // Slow ring dies inside the window
        fork
            convert(17.31, 3'd3, seen, result, overflowed);
            begin
                repeat (10) @(posedge clk_slow);
                slow_alive = 1'b0;
            end
        join
        check(seen && overflowed && result == 16383, "slow ring dies in the window: ready, ovf, code 16383");
        finish_conversion("slow dies in window");
        slow_alive = 1'b1;

        // Slow ring dies while closing
        fork
            convert(17.31, 3'd0, seen, result, overflowed);
            begin
                repeat (11) @(posedge clk_slow);
                slow_alive = 1'b0;
            end
        join
        check(seen && overflowed, "slow ring dies while closing: ready and ovf");
        finish_conversion("slow dies closing");
        slow_alive = 1'b1;

        $display("PASS %0d FAIL %0d", passes, failures);
        $finish_and_return(failures == 0 ? 0 : 1);
    end

endmodule
