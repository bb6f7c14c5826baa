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
    localparam int SCALARS = 41;
    localparam int PARAMETERS = SCALARS + 6 * WORDS;
    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real KELVIN_OFFSET = 273.15;

    // Fitted parameters, from block runs at one corner
    real temp_ref_c, word_nominal;
    real gen_vx_v, gen_vx_tc_v_per_c, gen_vx_tc2_v_per_c2, gen_vx_tc3_v_per_c3;
    real gen_it_na, gen_it_tc_per_c, gen_it_tc2_per_c2, gen_it_tc3_per_c3;
    real word_temp_low_c, word_temp_mid_c, word_temp_high_c;
    real word_lnrho_low[WORDS], word_lnrho_mid[WORDS], word_lnrho_high[WORDS];
    real word_lnit_low[WORDS], word_lnit_mid[WORDS], word_lnit_high[WORDS];
    real mirror_slow_ratio, mirror_slow_tc_per_c, mirror_slow_tc2_per_c2, mirror_slow_tc3_per_c3;
    real mirror_slow_slope_low, mirror_slow_slope_mid, mirror_slow_slope_high;
    real mirror_fast_ratio, mirror_fast_tc_per_c, mirror_fast_tc2_per_c2, mirror_fast_tc3_per_c3;
    real mirror_fast_slope_low, mirror_fast_slope_mid, mirror_fast_slope_high;
    real slow_ref_na, slow_f_mhz, slow_f_tc_per_c, slow_f_tc2_per_c2;
    real slow_g, slow_g_tc_per_c, slow_g2;
    real fast_ref_na, fast_f_mhz, fast_f_tc_per_c, fast_f_tc2_per_c2;
    real fast_g, fast_g_tc_per_c, fast_g2;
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

    function automatic real cubic(input real c0, input real c1, input real c2, input real c3,
                                  input real celsius);
        real delta;
        delta = celsius - temp_ref_c;
        return c0 + delta * (c1 + delta * (c2 + delta * c3));
    endfunction

    // Interpolate a per-word term through its three measured temperatures
    // Leakage of the off trim units and the branches' n(T) move each word's
    // step with temperature, so every word carries its measured departure
    // from the nominal word at the low, middle and high temperatures.
    function automatic real word_term(input real low, input real mid, input real high,
                                      input real celsius);
        real a, b, c;
        a = word_temp_low_c;
        b = word_temp_mid_c;
        c = word_temp_high_c;
        return low * (celsius - b) * (celsius - c) / ((a - b) * (a - c))
            + mid * (celsius - a) * (celsius - c) / ((b - a) * (b - c))
            + high * (celsius - a) * (celsius - b) / ((c - a) * (c - b));
    endfunction

    // ln rho = beta ln R(w) + dVth(T) / ((n_p + 3 n_n) V_T)
    // The fit at the nominal word gives vx = dVth/(n_p + 3 n_n) with beta ln R
    // of that word folded in, because the two can't be told apart over
    // temperature; the word term adds the change of beta ln R to word w.
    function automatic real ln_ratio(input real celsius, input logic [4:0] word);
        real vx;
        vx = cubic(gen_vx_v, gen_vx_tc_v_per_c, gen_vx_tc2_v_per_c2, gen_vx_tc3_v_per_c3, celsius);
        return vx / thermal_voltage(celsius)
            + word_term(word_lnrho_low[word], word_lnrho_mid[word], word_lnrho_high[word], celsius);
    endfunction

    // I_T = I1 + I2, supply-independent, moving with temperature and word
    function automatic real top_current_na(input real celsius, input logic [4:0] word);
        return gen_it_na * $exp(cubic(0.0, gen_it_tc_per_c, gen_it_tc2_per_c2, gen_it_tc3_per_c3, celsius)
            + word_term(word_lnit_low[word], word_lnit_mid[word], word_lnit_high[word], celsius));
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

    // Tail reference current: I_r = k(T) I_0(T) + s(T) (I - I_0(T))
    // I_0 is the branch current at the nominal word. k(T) is the reference
    // diode's current over I_0 at that word, and carries the leakage into the
    // reference node, which grows fast when hot; s(T) is the slope against
    // the branch current as the word moves it.
    function automatic real mirror_na(input real branch, input real nominal,
                                      input real ratio, input real tc, input real tc2, input real tc3,
                                      input real slope_low, input real slope_mid, input real slope_high,
                                      input real celsius);
        return $exp(cubic($ln(ratio), tc, tc2, tc3, celsius)) * nominal
            + word_term(slope_low, slope_mid, slope_high, celsius) * (branch - nominal);
    endfunction

    // f = k_f(T) I^g(T), about the tail reference I_r at the reference point
    // With u = ln(I / I_r): ln f = ln k_f(T) + g(T) u + g2 u^2. The rings are
    // not linear in current, and g2 takes the bend of the law over the
    // currents that occur.
    function automatic real ring_period_ns(input real tail, input real reference, input real f_mhz,
                                           input real tc, input real tc2, input real g,
                                           input real g_tc, input real g2, input real celsius);
        real delta, u, ln_f;
        delta = celsius - temp_ref_c;
        u = $ln(tail / reference);
        ln_f = $ln(f_mhz) + tc * delta + tc2 * delta * delta + (g + g_tc * delta) * u + g2 * u * u;
        return 1.0e3 / $exp(ln_f);
    endfunction

    function automatic real slow_period_ns(input real celsius, input logic [4:0] word);
        real tail;
        tail = mirror_na(branch1_na(celsius, word), branch1_na(celsius, 5'(int'(word_nominal))),
            mirror_slow_ratio, mirror_slow_tc_per_c, mirror_slow_tc2_per_c2, mirror_slow_tc3_per_c3,
            mirror_slow_slope_low, mirror_slow_slope_mid, mirror_slow_slope_high, celsius);
        return ring_period_ns(tail, slow_ref_na, slow_f_mhz, slow_f_tc_per_c, slow_f_tc2_per_c2,
            slow_g, slow_g_tc_per_c, slow_g2, celsius);
    endfunction

    function automatic real fast_period_ns(input real celsius, input logic [4:0] word);
        real tail;
        tail = mirror_na(branch2_na(celsius, word), branch2_na(celsius, 5'(int'(word_nominal))),
            mirror_fast_ratio, mirror_fast_tc_per_c, mirror_fast_tc2_per_c2, mirror_fast_tc3_per_c3,
            mirror_fast_slope_low, mirror_fast_slope_mid, mirror_fast_slope_high, celsius);
        return ring_period_ns(tail, fast_ref_na, fast_f_mhz, fast_f_tc_per_c, fast_f_tc2_per_c2,
            fast_g, fast_g_tc_per_c, fast_g2, celsius);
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
        if (name == "word_nominal") begin
            word_nominal = value;
            return 1;
        end
        if (name == "gen_vx_v") begin
            gen_vx_v = value;
            return 2;
        end
        if (name == "gen_vx_tc_v_per_c") begin
            gen_vx_tc_v_per_c = value;
            return 3;
        end
        if (name == "gen_vx_tc2_v_per_c2") begin
            gen_vx_tc2_v_per_c2 = value;
            return 4;
        end
        if (name == "gen_vx_tc3_v_per_c3") begin
            gen_vx_tc3_v_per_c3 = value;
            return 5;
        end
        if (name == "gen_it_na") begin
            gen_it_na = value;
            return 6;
        end
        if (name == "gen_it_tc_per_c") begin
            gen_it_tc_per_c = value;
            return 7;
        end
        if (name == "gen_it_tc2_per_c2") begin
            gen_it_tc2_per_c2 = value;
            return 8;
        end
        if (name == "gen_it_tc3_per_c3") begin
            gen_it_tc3_per_c3 = value;
            return 9;
        end
        if (name == "word_temp_low_c") begin
            word_temp_low_c = value;
            return 10;
        end
        if (name == "word_temp_mid_c") begin
            word_temp_mid_c = value;
            return 11;
        end
        if (name == "word_temp_high_c") begin
            word_temp_high_c = value;
            return 12;
        end
        if (name == "mirror_slow_ratio") begin
            mirror_slow_ratio = value;
            return 13;
        end
        if (name == "mirror_slow_tc_per_c") begin
            mirror_slow_tc_per_c = value;
            return 14;
        end
        if (name == "mirror_slow_tc2_per_c2") begin
            mirror_slow_tc2_per_c2 = value;
            return 15;
        end
        if (name == "mirror_slow_tc3_per_c3") begin
            mirror_slow_tc3_per_c3 = value;
            return 16;
        end
        if (name == "mirror_slow_slope_low") begin
            mirror_slow_slope_low = value;
            return 17;
        end
        if (name == "mirror_slow_slope_mid") begin
            mirror_slow_slope_mid = value;
            return 18;
        end
        if (name == "mirror_slow_slope_high") begin
            mirror_slow_slope_high = value;
            return 19;
        end
        if (name == "mirror_fast_ratio") begin
            mirror_fast_ratio = value;
            return 20;
        end
        if (name == "mirror_fast_tc_per_c") begin
            mirror_fast_tc_per_c = value;
            return 21;
        end
        if (name == "mirror_fast_tc2_per_c2") begin
            mirror_fast_tc2_per_c2 = value;
            return 22;
        end
        if (name == "mirror_fast_tc3_per_c3") begin
            mirror_fast_tc3_per_c3 = value;
            return 23;
        end
        if (name == "mirror_fast_slope_low") begin
            mirror_fast_slope_low = value;
            return 24;
        end
        if (name == "mirror_fast_slope_mid") begin
            mirror_fast_slope_mid = value;
            return 25;
        end
        if (name == "mirror_fast_slope_high") begin
            mirror_fast_slope_high = value;
            return 26;
        end
        if (name == "slow_ref_na") begin
            slow_ref_na = value;
            return 27;
        end
        if (name == "slow_f_mhz") begin
            slow_f_mhz = value;
            return 28;
        end
        if (name == "slow_f_tc_per_c") begin
            slow_f_tc_per_c = value;
            return 29;
        end
        if (name == "slow_f_tc2_per_c2") begin
            slow_f_tc2_per_c2 = value;
            return 30;
        end
        if (name == "slow_g") begin
            slow_g = value;
            return 31;
        end
        if (name == "slow_g_tc_per_c") begin
            slow_g_tc_per_c = value;
            return 32;
        end
        if (name == "slow_g2") begin
            slow_g2 = value;
            return 33;
        end
        if (name == "fast_ref_na") begin
            fast_ref_na = value;
            return 34;
        end
        if (name == "fast_f_mhz") begin
            fast_f_mhz = value;
            return 35;
        end
        if (name == "fast_f_tc_per_c") begin
            fast_f_tc_per_c = value;
            return 36;
        end
        if (name == "fast_f_tc2_per_c2") begin
            fast_f_tc2_per_c2 = value;
            return 37;
        end
        if (name == "fast_g") begin
            fast_g = value;
            return 38;
        end
        if (name == "fast_g_tc_per_c") begin
            fast_g_tc_per_c = value;
            return 39;
        end
        if (name == "fast_g2") begin
            fast_g2 = value;
            return 40;
        end
        // word_lnrho_TEMP_W and word_lnit_TEMP_W, TEMP low, mid or high
        for (int word = 0; word < WORDS; word++) begin
            if (name == $sformatf("word_lnrho_low_%0d", word)) begin
                word_lnrho_low[word] = value;
                return SCALARS + 6 * word + 0;
            end
            if (name == $sformatf("word_lnrho_mid_%0d", word)) begin
                word_lnrho_mid[word] = value;
                return SCALARS + 6 * word + 1;
            end
            if (name == $sformatf("word_lnrho_high_%0d", word)) begin
                word_lnrho_high[word] = value;
                return SCALARS + 6 * word + 2;
            end
            if (name == $sformatf("word_lnit_low_%0d", word)) begin
                word_lnit_low[word] = value;
                return SCALARS + 6 * word + 3;
            end
            if (name == $sformatf("word_lnit_mid_%0d", word)) begin
                word_lnit_mid[word] = value;
                return SCALARS + 6 * word + 4;
            end
            if (name == $sformatf("word_lnit_high_%0d", word)) begin
                word_lnit_high[word] = value;
                return SCALARS + 6 * word + 5;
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
        if (!(word_temp_low_c < word_temp_mid_c && word_temp_mid_c < word_temp_high_c))
            $fatal(1, "hod_model: the word temperatures must rise from low to mid to high");
        if (word_nominal < 0.0 || word_nominal > 31.0 || word_nominal != $floor(word_nominal))
            $fatal(1, "hod_model: word_nominal %f is not a word", word_nominal);
        if (gen_it_na <= 0.0 || slow_ref_na <= 0.0 || fast_ref_na <= 0.0
                || slow_f_mhz <= 0.0 || fast_f_mhz <= 0.0
                || mirror_slow_ratio <= 0.0 || mirror_fast_ratio <= 0.0)
            $fatal(1, "hod_model: a current, frequency or mirror ratio is not positive");
        loaded = 1'b1;
    end

endmodule
