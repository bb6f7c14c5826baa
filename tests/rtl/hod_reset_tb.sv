// Hodtherm reset test
`timescale 1ns / 1ps

module hod_reset_tb;

    logic        rst_n, start;
    logic [2:0]  nsel;
    logic [4:0]  trim;
    logic        stop_fast, stop_slow;
    logic        ring_en, ready, ovf;
    logic [13:0] code;
    logic        slow_clock;

    int checks = 0;
    int unknowns = 0;
    int missed = 0;

`ifdef HOD_MODEL
    `define HOD_CONTROL dut.control
    real temp_c = 27.0;

    hod_model dut (.*);

    // Watch the model's own ring enable and slow ring
    assign ring_en = dut.ring_en;
    assign slow_clock = dut.clk_slow;

    function automatic real slow_period();
        return dut.period_slow_ns;
    endfunction
`else
    `define HOD_CONTROL dut
    logic clk_fast, clk_slow;
    real  fast_half = 450.0;
    real  slow_half = 11600.0;
    bit   free_running = 1'b0;

    hod_ctrl dut (
        .rst_n(rst_n),
        .start(start),
        .nsel(nsel),
        .clk_fast(clk_fast),
        .clk_slow(clk_slow),
        .ring_en(ring_en),
        .code(code),
        .ready(ready),
        .ovf(ovf)
    );

    assign slow_clock = clk_slow;

    function automatic real slow_period();
        return 2.0 * slow_half;
    endfunction

    // Model the rings
    // A ring runs while ring_en is high, or always when free running, and
    // freezes at its level when stopped. Both start unknown.
    always begin
        wait ((ring_en === 1'b1 || free_running) && stop_fast === 1'b0);
        #(fast_half);
        if ((ring_en === 1'b1 || free_running) && stop_fast === 1'b0)
            clk_fast = (clk_fast === 1'b1) ? 1'b0 : 1'b1;
    end

    always begin
        wait ((ring_en === 1'b1 || free_running) && stop_slow === 1'b0);
        #(slow_half);
        if ((ring_en === 1'b1 || free_running) && stop_slow === 1'b0)
            clk_slow = (clk_slow === 1'b1) ? 1'b0 : 1'b1;
    end
`endif

    // Force one output unknown, for the test's own known-answer cases
    initial begin : forced_output
        string name;
        if ($value$plusargs("unknown_output=%s", name)) begin
            if (name == "ovf")
                force dut.ovf = 1'bx;
            else if (name == "code")
                force dut.code = 14'bx;
            else
                $fatal(1, "hod_reset_tb: cannot force output %s", name);
        end
    end

    // Count unknown outputs
    // Icarus 13 misreads $isunknown of a concatenation: reduce each output.
    task automatic check_known(input string moment);
        int found = 0;
        if ((^ring_en) === 1'bx) found++;
        if ((^code) === 1'bx) found++;
        if ((^ready) === 1'bx) found++;
        if ((^ovf) === 1'bx) found++;
        checks++;
        unknowns += found;
        if (found > 0)
            $display("UNKNOWN %0t ns: %s: ring_en=%b ready=%b ovf=%b code=%b",
                     $time, moment, ring_en, ready, ovf, code);
    endtask

    // Check after the reset has had 20 ns to reach the outputs
    task automatic settle_and_check(input string moment);
        #20;
        check_known(moment);
    endtask

    // Wait for slow edges, bounded in time in case the ring has stopped
    task automatic slow_edges(input int count);
        for (int edge_index = 0; edge_index < count; edge_index++) begin
            fork : one_edge
                @(posedge slow_clock);
                #(2.0 * slow_period());
            join_any
            disable one_edge;
        end
    endtask

    // Wait for ready, bounded
    task automatic wait_ready(input int max_slow_periods);
        for (int step = 0; step < 4 * max_slow_periods && ready !== 1'b1; step++)
            #(slow_period() / 4.0);
    endtask

    // Bring a conversion to one phase
    // After start the reset synchroniser releases at slow edge 2, warm-up
    // ends at edge 3 and the window at edge 3 + N; closing waits for the
    // acknowledge, about 3 edges. The phase is matched by if, because
    // Icarus 13 breaks a case statement on a string.
    task automatic reach_phase(input string phase, input int window_cycles);
        start = 1'b1;
        if (phase == "WARMUP")
            slow_edges(2);
        else if (phase == "WINDOW")
            slow_edges(3 + window_cycles / 2);
        else if (phase == "CLOSING")
            slow_edges(4 + window_cycles);
        else if (phase == "DONE")
            wait_ready(window_cycles + 40);
        else
            $fatal(1, "unknown phase %s", phase);

        // Check that the phase was reached, or the case tests nothing
        if (`HOD_CONTROL.phase.name() != phase) begin
            missed++;
            $display("MISSED %0t ns: %s not reached (in %s)", $time, phase,
                     `HOD_CONTROL.phase.name());
        end
    endtask

    // Assert reset in one phase, with the rings as chosen
    task automatic reset_in_phase(input string phase, input bit fast_stopped,
                                  input bit slow_stopped);
        string moment;
        moment = $sformatf("%s, fast %s, slow %s", phase,
                           fast_stopped ? "stopped" : "running",
                           slow_stopped ? "stopped" : "running");
        reach_phase(phase, 8);
        stop_fast = fast_stopped;
        stop_slow = slow_stopped;
        #($urandom_range(0, 5000) / 10.0);
        rst_n = 1'b0;
        settle_and_check({moment, ": reset asserted"});
        #(3.0 * slow_period());
        check_known({moment, ": reset held"});

        // Release into a fresh conversion, then drop start
        stop_fast = 1'b0;
        stop_slow = 1'b0;
        rst_n = 1'b1;
        settle_and_check({moment, ": reset released, start high"});
        slow_edges(4);
        check_known({moment, ": restarted"});
        start = 1'b0;
        settle_and_check({moment, ": start low"});
        #(2.0 * slow_period());
        check_known({moment, ": idle"});
    endtask

    initial begin
        static string phases[4] = '{"WARMUP", "WINDOW", "CLOSING", "DONE"};

        // Power up with every input unknown and reset low
        rst_n = 1'b0;
        start = 1'bx;
        nsel = 3'bx;
        trim = 5'bx;
        stop_fast = 1'b0;
        stop_slow = 1'b0;
        settle_and_check("power-up, inputs unknown, reset low");

        start = 1'b0;
        nsel = 3'd0;
        trim = 5'd14;
        settle_and_check("power-up, inputs known, reset low");
        rst_n = 1'b1;
        settle_and_check("power-up, reset released");

        // Run from unknown state, then reset
        // The bench's own rings run free here; the model's stay still while
        // ring_en is unknown.
        rst_n = 1'bx;
        start = 1'b1;
`ifndef HOD_MODEL
        free_running = 1'b1;
`endif
        #(3.0 * slow_period());
        rst_n = 1'b0;
        settle_and_check("unknown state, reset asserted");
`ifndef HOD_MODEL
        free_running = 1'b0;
`endif
        rst_n = 1'b1;
        start = 1'b0;
        settle_and_check("unknown state, reset released");

        // Reset in every phase, rings running and stopped
        foreach (phases[phase_index])
            for (int rings = 0; rings < 4; rings++)
                reset_in_phase(phases[phase_index], rings[0], rings[1]);

        // Reset on a slow edge and release on a fast edge
        reach_phase("WINDOW", 8);
        @(posedge slow_clock);
        rst_n = 1'b0;
        settle_and_check("reset on a slow edge");
        rst_n = 1'b1;
        slow_edges(2);
`ifdef HOD_MODEL
        @(posedge dut.clk_fast);
`else
        @(posedge clk_fast);
`endif
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        settle_and_check("1 ns reset pulse on a fast edge");
        slow_edges(4);
        check_known("after the short pulse");

        // Drop start and reset together
        rst_n = 1'b0;
        start = 1'b0;
        settle_and_check("reset and start low together");
        rst_n = 1'b1;
        settle_and_check("idle after both");

        // Report, and with +strict fail the run on any unknown or missed case
        $display("RESET CHECKS %0d UNKNOWN %0d MISSED %0d", checks, unknowns, missed);
        $finish_and_return(($test$plusargs("strict") && unknowns + missed > 0) ? 1 : 0);
    end

endmodule
