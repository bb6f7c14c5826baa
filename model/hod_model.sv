// Hodtherm real-number model
`timescale 1ns / 1ps

module hod_model (
    input  real         temp_c,
    input  logic        stop_fast,
    input  logic        stop_slow,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  nsel,
    input  logic [4:0]  trim,
    output logic [13:0] code,
    output logic        ready,
    output logic        ovf
);

    localparam int WORDS = 32;
    localparam int SCALARS = 27;
    localparam int PARAMETERS = SCALARS + 4 * WORDS;
    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN_OFFSET = 273.15;

    // Fitted parameters, from block runs at one corner
    real temp_ref_c;
    real gen_vx_v, gen_vx_tc_v_per_c, gen_vx_tc2_v_per_c2;
    real gen_it_na, gen_it_tc_per_c, gen_it_tc2_per_c2;
    real word_temp_low_c, word_temp_high_c;
    real word_lnrho_low[WORDS], word_lnrho_high[WORDS];
    real word_lnit_low[WORDS], word_lnit_high[WORDS];
    real mirror_slow_ratio, mirror_slow_tc_per_c, mirror_slow_g;
    real mirror_fast_ratio, mirror_fast_tc_per_c, mirror_fast_g;
    real slow_ref_na, slow_f_mhz, slow_f_tc_per_c, slow_f_tc2_per_c2, slow_g, slow_g_tc_per_c;
    real fast_ref_na, fast_f_mhz, fast_f_tc_per_c, fast_f_tc2_per_c2, fast_g, fast_g_tc_per_c;
    bit  loaded = 1'b0;

    // Present periods, for N T_slow / T_fast
    real period_fast_ns, period_slow_ns;

    logic clk_fast, clk_slow, ring_en;

    // Conversion control as built
    hod_ctrl control (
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

    // ---- generator ------------------------------------------------------

    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_OVER_Q * (celsius + KELVIN_OFFSET);
    endfunction

    // Interpolate a per-word term between its two measured temperatures
    // Leakage of the off trim units grows with temperature, so each word
    // carries its own measured departure from the nominal word at both ends.
    function automatic real word_term(input real low, input real high, input real celsius);
        return low + (high - low) * (celsius - word_temp_low_c) / (word_temp_high_c - word_temp_low_c);
    endfunction

    // ln rho = beta ln R(w) + dVth(T) / ((n_p + 3 n_n) V_T)
    // The fit at the nominal word gives vx = dVth/(n_p + 3 n_n) with beta ln R
    // of that word folded in, because the two can't be told apart over
    // temperature; the word term adds the change of beta ln R to word w.
    function automatic real ln_ratio(input real celsius, input logic [4:0] word);
        real delta, vx;
        delta = celsius - temp_ref_c;
        vx = gen_vx_v + gen_vx_tc_v_per_c * delta + gen_vx_tc2_v_per_c2 * delta * delta;
        return vx / thermal_voltage(celsius)
            + word_term(word_lnrho_low[word], word_lnrho_high[word], celsius);
    endfunction

    // I_T = I1 + I2, supply-independent, moving with temperature and word
    function automatic real top_current_na(input real celsius, input logic [4:0] word);
        real delta;
        delta = celsius - temp_ref_c;
        return gen_it_na * $exp(gen_it_tc_per_c * delta + gen_it_tc2_per_c2 * delta * delta
            + word_term(word_lnit_low[word], word_lnit_high[word], celsius));
    endfunction

    // I1 = I_T / (1 + rho)
    function automatic real branch1_na(input real celsius, input logic [4:0] word);
        return top_current_na(celsius, word) / (1.0 + $exp(ln_ratio(celsius, word)));
    endfunction

    // I2 = rho I1
    function automatic real branch2_na(input real celsius, input logic [4:0] word);
        return $exp(ln_ratio(celsius, word)) * branch1_na(celsius, word);
    endfunction

    // ---- mirrors and rings ----------------------------------------------

    // Tail reference current: ratio (I/I_ref)^g of the branch current
    function automatic real mirror_na(input real branch, input real ratio, input real tc,
                                      input real g, input real reference, input real celsius);
        return ratio * (1.0 + tc * (celsius - temp_ref_c)) * branch * $pow(branch / reference, g);
    endfunction

    // f = k_f(T) I^g, about the reference current and temperature
    function automatic real ring_period_ns(input real tail, input real reference, input real f_mhz,
                                           input real tc, input real tc2, input real g,
                                           input real g_tc, input real celsius);
        real delta, ln_f;
        delta = celsius - temp_ref_c;
        ln_f = $ln(f_mhz) + tc * delta + tc2 * delta * delta
            + (g + g_tc * delta) * $ln(tail / reference);
        return 1.0e3 / $exp(ln_f);
    endfunction

    function automatic real slow_period_ns(input real celsius, input logic [4:0] word);
        real tail;
        tail = mirror_na(branch1_na(celsius, word), mirror_slow_ratio, mirror_slow_tc_per_c,
            mirror_slow_g, slow_ref_na, celsius);
        return ring_period_ns(tail, slow_ref_na, slow_f_mhz, slow_f_tc_per_c, slow_f_tc2_per_c2,
            slow_g, slow_g_tc_per_c, celsius);
    endfunction

    function automatic real fast_period_ns(input real celsius, input logic [4:0] word);
        real tail;
        tail = mirror_na(branch2_na(celsius, word), mirror_fast_ratio, mirror_fast_tc_per_c,
            mirror_fast_g, fast_ref_na, celsius);
        return ring_period_ns(tail, fast_ref_na, fast_f_mhz, fast_f_tc_per_c, fast_f_tc2_per_c2,
            fast_g, fast_g_tc_per_c, celsius);
    endfunction

    // Refuse an input the equations can't use
    function automatic logic [4:0] checked_word(input real celsius);
        if ($isunknown(trim))
            $fatal(1, "hod_model: the trim word is unknown while a ring runs");
        if (celsius != celsius || celsius < -60.0 || celsius > 160.0)
            $fatal(1, "hod_model: temperature %f degC is outside the model", celsius);
        return trim;
    endfunction

    always @(temp_c or trim or loaded)
        if (loaded && !$isunknown(trim)) begin
            period_fast_ns = fast_period_ns(temp_c, trim);
            period_slow_ns = slow_period_ns(temp_c, trim);
        end

    // Place an edge on the picosecond grid
    // Fast edges fall on odd and slow edges on even picoseconds, so the two
    // clocks never change in the same time step, where Verilator and Icarus
    // could order them differently. The ideal time is kept apart, so the
    // rounding does not add up over a conversion.
    // Inside an expression Verilator reads $realtime as a whole time unit, so
    // it is copied to a real first.
    function automatic real edge_delay_ns(input real ideal_ns, input bit odd);
        real now_ns;
        longint now_ps, target_ps;
        now_ns = $realtime;
        now_ps = longint'(now_ns * 1000.0);
        target_ps = longint'(ideal_ns * 1000.0);
        if ((target_ps % 2) != longint'(odd))
            target_ps += 1;
        while (target_ps <= now_ps)
            target_ps += 2;
        return real'(target_ps - now_ps) / 1000.0;
    endfunction

    // Run the fast ring
    // A ring runs while ring_en is high and its stop input is low. It starts
    // from idle, with its first rising edge half a period after it is let go,
    // freezes at its level when stopped, and rests low when disabled.
    always begin : fast_ring
        real ideal_ns;
        clk_fast = 1'b0;
        forever begin
            wait (loaded && ring_en === 1'b1 && stop_fast === 1'b0);
            ideal_ns = $realtime;
            fork
                forever begin
                    ideal_ns += 0.5 * fast_period_ns(temp_c, checked_word(temp_c));
                    #(edge_delay_ns(ideal_ns, 1'b1)) clk_fast = ~clk_fast;
                end
                wait (ring_en !== 1'b1 || stop_fast !== 1'b0);
            join_any
            disable fork;
            if (ring_en !== 1'b1)
                clk_fast = 1'b0;
        end
    end

    // Run the slow ring
    always begin : slow_ring
        real ideal_ns;
        clk_slow = 1'b0;
        forever begin
            wait (loaded && ring_en === 1'b1 && stop_slow === 1'b0);
            ideal_ns = $realtime;
            fork
                forever begin
                    ideal_ns += 0.5 * slow_period_ns(temp_c, checked_word(temp_c));
                    #(edge_delay_ns(ideal_ns, 1'b0)) clk_slow = ~clk_slow;
                end
                wait (ring_en !== 1'b1 || stop_slow !== 1'b0);
            join_any
            disable fork;
            if (ring_en !== 1'b1)
                clk_slow = 1'b0;
        end
    end

    // ---- parameter file -------------------------------------------------

    // Take the word at a place in a line, before any # comment
    // Icarus has neither ref arguments nor getc and reads "\r" as r, so a
    // line is read by index and its characters are compared by code.
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic string word_at(input string line, input int place);
        int index, first, found;
        found = 0;
        index = 0;
        while (index < line.len() && line[index] != 8'd35) begin
            if (is_blank(line[index])) begin
                index++;
                continue;
            end
            first = index;
            while (index < line.len() && !is_blank(line[index]) && line[index] != 8'd35)
                index++;
            if (found == place)
                return line.substr(first, index - 1);
            found++;
        end
        return "";
    endfunction

    // Check a decimal number: sign, digits, point, exponent
    function automatic bit is_number(input string text);
        int index, digits;
        index = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            digits = 0;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return index == text.len();
    endfunction

    // Store one parameter by name, returning its place in the list (-1 if unknown)
    // Icarus compares strings in a case statement as vectors, so names are
    // matched by if.
    function automatic int store(input string name, input real value);
        if (name == "temp_ref_c") begin
            temp_ref_c = value;
            return 0;
        end
        if (name == "gen_vx_v") begin
            gen_vx_v = value;
            return 1;
        end
        if (name == "gen_vx_tc_v_per_c") begin
            gen_vx_tc_v_per_c = value;
            return 2;
        end
        if (name == "gen_vx_tc2_v_per_c2") begin
            gen_vx_tc2_v_per_c2 = value;
            return 3;
        end
        if (name == "gen_it_na") begin
            gen_it_na = value;
            return 4;
        end
        if (name == "gen_it_tc_per_c") begin
            gen_it_tc_per_c = value;
            return 5;
        end
        if (name == "gen_it_tc2_per_c2") begin
            gen_it_tc2_per_c2 = value;
            return 6;
        end
        if (name == "word_temp_low_c") begin
            word_temp_low_c = value;
            return 7;
        end
        if (name == "word_temp_high_c") begin
            word_temp_high_c = value;
            return 8;
        end
        if (name == "mirror_slow_ratio") begin
            mirror_slow_ratio = value;
            return 9;
        end
        if (name == "mirror_slow_tc_per_c") begin
            mirror_slow_tc_per_c = value;
            return 10;
        end
        if (name == "mirror_slow_g") begin
            mirror_slow_g = value;
            return 11;
        end
        if (name == "mirror_fast_ratio") begin
            mirror_fast_ratio = value;
            return 12;
        end
        if (name == "mirror_fast_tc_per_c") begin
            mirror_fast_tc_per_c = value;
            return 13;
        end
        if (name == "mirror_fast_g") begin
            mirror_fast_g = value;
            return 14;
        end
        if (name == "slow_ref_na") begin
            slow_ref_na = value;
            return 15;
        end
        if (name == "slow_f_mhz") begin
            slow_f_mhz = value;
            return 16;
        end
        if (name == "slow_f_tc_per_c") begin
            slow_f_tc_per_c = value;
            return 17;
        end
        if (name == "slow_f_tc2_per_c2") begin
            slow_f_tc2_per_c2 = value;
            return 18;
        end
        if (name == "slow_g") begin
            slow_g = value;
            return 19;
        end
        if (name == "slow_g_tc_per_c") begin
            slow_g_tc_per_c = value;
            return 20;
        end
        if (name == "fast_ref_na") begin
            fast_ref_na = value;
            return 21;
        end
        if (name == "fast_f_mhz") begin
            fast_f_mhz = value;
            return 22;
        end
        if (name == "fast_f_tc_per_c") begin
            fast_f_tc_per_c = value;
            return 23;
        end
        if (name == "fast_f_tc2_per_c2") begin
            fast_f_tc2_per_c2 = value;
            return 24;
        end
        if (name == "fast_g") begin
            fast_g = value;
            return 25;
        end
        if (name == "fast_g_tc_per_c") begin
            fast_g_tc_per_c = value;
            return 26;
        end

        // word_lnrho_low_W, word_lnrho_high_W, word_lnit_low_W, word_lnit_high_W
        for (int word = 0; word < WORDS; word++) begin
            if (name == $sformatf("word_lnrho_low_%0d", word)) begin
                word_lnrho_low[word] = value;
                return SCALARS + 4 * word;
            end
            if (name == $sformatf("word_lnrho_high_%0d", word)) begin
                word_lnrho_high[word] = value;
                return SCALARS + 4 * word + 1;
            end
            if (name == $sformatf("word_lnit_low_%0d", word)) begin
                word_lnit_low[word] = value;
                return SCALARS + 4 * word + 2;
            end
            if (name == $sformatf("word_lnit_high_%0d", word)) begin
                word_lnit_high[word] = value;
                return SCALARS + 4 * word + 3;
            end
        end
        return -1;
    endfunction

    // Read the parameters
    // Every name must stand exactly once: a missing, repeated or unknown name
    // or an unparsed value stops the run, never a default.
    initial begin : read_parameters
        string path, line, name, number, extra;
        bit seen[PARAMETERS];
        int channel, line_number, place, count;
        real value;
        if (!$value$plusargs("hod_params=%s", path))
            $fatal(1, "hod_model: no parameter file: give +hod_params=PATH");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "hod_model: cannot open parameter file '%s'", path);
        foreach (seen[index])
            seen[index] = 1'b0;
        line_number = 0;
        while ($fgets(line, channel) > 0) begin
            line_number++;
            name = word_at(line, 0);
            number = word_at(line, 1);
            extra = word_at(line, 2);
            if (name == "")
                continue;
            if (number == "" || extra != "")
                $fatal(1, "hod_model: %s line %0d is not 'name value': %s", path, line_number, line);
            if (!is_number(number))
                $fatal(1, "hod_model: %s line %0d: '%s' is not a number", path, line_number, number);
            value = number.atoreal();
            place = store(name, value);
            if (place < 0)
                $fatal(1, "hod_model: %s line %0d: unknown name %s", path, line_number, name);
            if (seen[place])
                $fatal(1, "hod_model: %s line %0d repeats %s", path, line_number, name);
            seen[place] = 1'b1;
        end
        $fclose(channel);
        count = 0;
        foreach (seen[index])
            count += seen[index];
        if (count != PARAMETERS)
            $fatal(1, "hod_model: %s has %0d of the %0d parameters", path, count, PARAMETERS);

        // Check the values the equations divide by or take logs of
        if (word_temp_high_c <= word_temp_low_c)
            $fatal(1, "hod_model: word_temp_high_c must lie above word_temp_low_c");
        if (gen_it_na <= 0.0 || slow_ref_na <= 0.0 || fast_ref_na <= 0.0
                || slow_f_mhz <= 0.0 || fast_f_mhz <= 0.0
                || mirror_slow_ratio <= 0.0 || mirror_fast_ratio <= 0.0)
            $fatal(1, "hod_model: a current, frequency or mirror ratio is not positive");
        loaded = 1'b1;
    end

endmodule
