// Self-checking testbench of sar_cal around the real-number model of the front end
`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD_NS = 1000.0;
    localparam real FIRST_EDGE_NS = 500.0;
    localparam real TWO_PI = 6.283185307179586;
    localparam int  SEARCH_EDGES = 14;
    localparam real SEARCH_LIMIT_NS = 15000.0;
    localparam real POWER_UP_LIMIT_NS = 20000.0;

    // The comparator resolves 1 mV at OUT within its decision time. At the strobe OUT has
    // moved by the closed-loop gain of the reset cycle plus half a cycle of open-loop
    // integration, and the sign check applies only above that resolution at the OTA input.
    localparam real STROBE_RESOLUTION_V = 1.0e-3;

    `include "rtl/tb/front_end.svh"

    // Nominal parameters, as loaded from the parameter file
    real nominal_weight [6];
    real nominal_offset, nominal_cmp_offset, nominal_bandwidth, nominal_slew, nominal_open_delay;

    task automatic save_nominal();
        for (int i = 0; i < 6; i++) nominal_weight[i] = model.weight_v[i];
        nominal_offset = model.offset_v;
        nominal_cmp_offset = model.cmp_offset_v;
        nominal_bandwidth = model.bandwidth_hz;
        nominal_slew = model.slew_v_per_s;
        nominal_open_delay = model.open_delay_s;
    endtask

    task automatic restore_nominal();
        for (int i = 0; i < 6; i++) model.weight_v[i] = nominal_weight[i];
        model.offset_v = nominal_offset;
        model.cmp_offset_v = nominal_cmp_offset;
        model.bandwidth_hz = nominal_bandwidth;
        model.slew_v_per_s = nominal_slew;
        model.open_delay_s = nominal_open_delay;
    endtask

    // Case bookkeeping
    string case_name = "none";
    int case_index = 0;
    int part = 0;
    int parts = 1;
    int cases_run = 0;
    int failures = 0;
    realtime power_up_time = 0.0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s: %s: %s (at %.3f us)", case_name, check, detail, $realtime * 1e-3);
    endtask

    function automatic bit selected();
        selected = (case_index % parts) == part;
        case_index++;
    endfunction

    function automatic int lowest_one(input logic [5:0] code);
        for (int i = 0; i < 6; i++)
            if (code[i] === 1'b1) return i;
        return -1;
    endfunction

    // Search tracking
    logic tracking = 1'b0;
    logic start_by_pd = 1'b0;
    logic restarted = 1'b0;
    realtime start_time = 0.0;
    int strobes = 0;
    int last_bit = -1;
    logic last_cmp;
    real resolution_v = 0.0;
    logic done_seen = 1'b0;
    realtime pd_rise_time = -1.0;
    int codes_nearest = 0, codes_below = 0, codes_above = 0;
    int signs_checked = 0;

    function automatic int edge_index(input realtime time_ns);
        return $rtoi($floor((time_ns - FIRST_EDGE_NS) / PERIOD_NS + 1e-6));
    endfunction

    function automatic int edges_since_start();
        return edge_index($realtime) - edge_index(start_time);
    endfunction

    task automatic mark_start(input logic by_pd, input logic restart);
        start_time = $realtime;
        restarted = restart;
        start_by_pd = by_pd;
        strobes = 0;
        last_bit = -1;
        done_seen = 1'b0;
        tracking = 1'b1;
    endtask

    function automatic real strobe_resolution();
        real gain;
        gain = 1.0 + model.ratio_cal_n
             + TWO_PI * model.bandwidth_hz * (1.0 + model.ratio_n) * PERIOD_NS / 2.0 * 1e-9;
        return STROBE_RESOLUTION_V / gain;
    endfunction

    // Comparator at the end of each integrate cycle, as the logic samples it
    always @(posedge CLK)
        if (OPEN === 1'b1) last_cmp = CMP;

    // Strobe checks
    always @(posedge CMPCLK) begin : strobe_checks
        logic [5:0] code;
        int trial_bit;
        real residual, excess;

        // PD rising in the same instant as CLK falls in an integrate cycle gives CMPCLK a
        // zero-width pulse, since the abort clears integrate at once. It is no strobe.
        if (PD === 1'b1 && $realtime == pd_rise_time) disable strobe_checks;
        code = TRIM;
        trial_bit = lowest_one(code);
        residual = model.residual(code, HALF);
        excess = out - vref;

        if (PD !== 1'b0) fail("strobe", "CMPCLK rose in power-down");
        if (DONE !== 1'b0) fail("strobe", "CMPCLK rose after DONE");
        if (!tracking) fail("strobe", "CMPCLK rose outside a search");

        if (strobes == 0 && code !== 6'b100000)
            fail("restart from the MSB", $sformatf("first trial code %b", code));
        else if (trial_bit != 5 - strobes)
            fail("trial order", $sformatf("strobe %0d tried bit %0d (code %b)", strobes, trial_bit, code));

        if (last_bit > 0 && code[last_bit] !== last_cmp)
            fail("bit decision", $sformatf("bit %0d is %b after CMP %b", last_bit, code[last_bit], last_cmp));

        if (magnitude(residual) > resolution_v) signs_checked++;
        if (magnitude(residual) > resolution_v && ((excess > 0.0) != (residual > 0.0)))
            fail("strobe sign", $sformatf("code %b, residual %.1f uV, OUT - VREF %.2f mV",
                                          code, residual * 1e6, excess * 1e3));

        last_bit = trial_bit;
        strobes++;
    end

    // DONE checks
    always @(posedge DONE) begin
        int edges;
        logic clk_low_start;
        real phase;
        edges = edges_since_start();
        phase = start_time - PERIOD_NS * $floor(start_time / PERIOD_NS);
        clk_low_start = phase > 0.0 && phase < PERIOD_NS / 2.0;
        #1;
        if (!tracking) fail("DONE", "rose outside a search");
        tracking = 1'b0;
        done_seen = 1'b1;

        // PD falling while CLK is high makes an edge through the clock stop, which can
        // set the first synchroniser stage, so the search may end one edge early.
        if (!(edges == SEARCH_EDGES || (start_by_pd && !clk_low_start && edges == SEARCH_EDGES - 1)))
            fail("DONE time", $sformatf("DONE at edge %0d after the start", edges));
        if ($realtime - start_time > SEARCH_LIMIT_NS)
            fail("DONE time", $sformatf("%.2f us after the start", ($realtime - start_time) * 1e-3));
        if (!restarted && $realtime - power_up_time > POWER_UP_LIMIT_NS)
            fail("DONE time", $sformatf("%.2f us after power-up", ($realtime - power_up_time) * 1e-3));
        if (strobes != 6) fail("strobe count", $sformatf("%0d strobes in the search", strobes));
        if (TRIM[0] !== last_cmp)
            fail("bit decision", $sformatf("bit 0 is %b after CMP %b", TRIM[0], last_cmp));
        if (CAL !== 1'b0 || HALF !== 1'b0 || OPEN !== 1'b0)
            fail("outputs after DONE", $sformatf("CAL %b HALF %b OPEN %b", CAL, HALF, OPEN));
    end

    always @(negedge DONE)
        if (RSTN === 1'b1) fail("DONE", "fell without a reset");

    // Case steps
    task automatic begin_case(input string name);
        case_name = name;
        cases_run++;
        tracking = 1'b0;
        restore_nominal();
    endtask

    // Power-up: RSTN low with the analog blocks in power-down, then PD falls and RSTN
    // rises in turn. The last release starts the search.
    task automatic power_up(input real pd_delay_ns, input real rstn_delay_ns);
        @(posedge CLK);
        power_up_time = $realtime;
        RSTN = 1'b0;
        PD = 1'b1;
        resolution_v = strobe_resolution();
        if (pd_delay_ns < rstn_delay_ns) begin
            #(pd_delay_ns) PD = 1'b0;
            #(rstn_delay_ns - pd_delay_ns) RSTN = 1'b1;
            mark_start(1'b0, 1'b0);
        end else begin
            #(rstn_delay_ns) RSTN = 1'b1;
            #(pd_delay_ns - rstn_delay_ns) PD = 1'b0;
            mark_start(1'b1, 1'b0);
        end
    endtask

    task automatic wait_done();
        realtime limit;
        limit = start_time + SEARCH_LIMIT_NS + PERIOD_NS;
        while (!done_seen && $realtime < limit) #50;
        if (!done_seen) fail("DONE time", "no DONE within 16 us of the start");
        #1;
    endtask

    task automatic check_code(input int ideal);
        int code;
        code = TRIM;
        if (code == ideal) codes_nearest++;
        else if (code < ideal) codes_below++;
        else codes_above++;
        if (code - ideal > 1 || ideal - code > 1)
            fail("final code", $sformatf("code %0d, nearest %0d, residual %.1f uV with HALF low",
                                         code, ideal, model.residual(TRIM, 1'b0) * 1e6));
    endtask

    // PD pulse after DONE, which must leave the code and DONE alone
    task automatic pd_after_done(input real delay_ns, input real width_ns);
        logic [5:0] code;
        code = TRIM;
        #(delay_ns);
        pd_rise_time = $realtime;
        PD = 1'b1;
        #(width_ns / 2.0);
        if (TRIM !== code || DONE !== 1'b1 || CAL !== 1'b0 || OPEN !== 1'b0)
            fail("PD after DONE", $sformatf("in PD: TRIM %b DONE %b CAL %b OPEN %b", TRIM, DONE, CAL, OPEN));
        #(width_ns / 2.0) PD = 1'b0;
        #(2.0 * PERIOD_NS);
        if (TRIM !== code || DONE !== 1'b1 || CAL !== 1'b0 || HALF !== 1'b0 || OPEN !== 1'b0)
            fail("PD after DONE", $sformatf("after PD: TRIM %b (was %b) DONE %b CAL %b HALF %b OPEN %b",
                                            TRIM, code, DONE, CAL, HALF, OPEN));
    endtask

    // Phases of the release, 3 ns to 997 ns after a rising edge
    function automatic real release_phase(input int index);
        return 3.0 + (index * 211) % 995;
    endfunction

    real done_widths [4] = '{2.0, 40.0, 400.0, 2500.0};

    // Pre-trim offset at code 32 with HALF low, at the OTA input
    task automatic offset_case(input string name, input real pretrim_v, input real cmp_offset_v,
                               input real dnl_lsb, input bit slow_loop);
        int ideal;
        if (!selected()) return;
        begin_case(name);
        if (slow_loop) begin
            model.bandwidth_hz = 0.7e6;
            model.slew_v_per_s = 1.0e6;
            model.open_delay_s = 250e-9;
        end
        model.weight_v[5] = nominal_weight[5] * (1.0 + dnl_lsb / 32.0);
        model.offset_v = pretrim_v + model.weight_v[5];
        model.cmp_offset_v = cmp_offset_v;
        ideal = nearest_code();

        // The analog blocks wake 1 to 2 us before RSTN rises, and in every fifth case PD
        // falls after RSTN, as on a slow supply ramp.
        if (cases_run % 5 == 0)
            power_up(2.0 * PERIOD_NS + release_phase(cases_run), 1.0 * PERIOD_NS);
        else
            power_up(1.0 * PERIOD_NS, 2.0 * PERIOD_NS + release_phase(cases_run));
        wait_done();
        check_code(ideal);
        pd_after_done(release_phase(cases_run + 7), done_widths[cases_run % 4]);
    endtask

    // PD pulse during the search: it rises delay_ns after the given clock edge of the
    // search (edge 0 is the start itself), and the search must start again when it falls.
    task automatic pd_case(input string name, input real pretrim_v, input int clock_edge,
                           input real delay_ns, input real width_ns, input int pulses);
        int ideal;
        if (!selected()) return;
        begin_case(name);
        model.offset_v = pretrim_v + model.weight_v[5];
        ideal = nearest_code();
        power_up(1.0 * PERIOD_NS, 2.0 * PERIOD_NS + release_phase(cases_run));

        for (int pulse = 0; pulse < pulses; pulse++) begin
            if (clock_edge > 0) begin
                while (edges_since_start() < clock_edge) @(posedge CLK);
            end
            #(delay_ns);
            if (DONE !== 1'b0) fail("setup", "DONE before the PD pulse");
            pd_rise_time = $realtime;
            PD = 1'b1;
            tracking = 1'b0;
            #1;
            if (CAL !== 1'b0 || OPEN !== 1'b0 || CMPCLK !== 1'b0)
                fail("abort", $sformatf("in PD: CAL %b OPEN %b CMPCLK %b", CAL, OPEN, CMPCLK));
            #(width_ns - 1.0);
            PD = 1'b0;
            mark_start(1'b1, 1'b1);
        end

        wait_done();
        check_code(ideal);
    endtask

    // Case lists
    string phase_names [6] = '{"CLK high, 2 ns after the rising edge", "CLK high, mid-phase",
                               "CLK high, 3 ns before the falling edge",
                               "CLK low, 3 ns after the falling edge",
                               "CLK low, mid-phase", "CLK low, 2 ns before the rising edge"};
    real phase_delays [6] = '{2.0, 250.0, 497.0, 503.0, 750.0, 998.0};
    real pd_widths [9] = '{2.0, 5.0, 20.0, 100.0, 300.0, 700.0, 1500.0, 3000.0, 6000.0};
    int carry_codes [9] = '{32, 16, 48, 8, 56, 24, 40, 1, 63};
    real comparator_cases [5] = '{-6.1e-3, -0.2e-3, 0.1e-3, 0.3e-3, 3.7e-3};
    real slow_cases [8] = '{-12.0e-3, -9.0e-3, -6.0e-3, -3.5e-3, 3.5e-3, 6.0e-3, 9.0e-3, 12.0e-3};

    function automatic string cycle_name(input int clock_edge);
        if (clock_edge == 1) return "synchroniser cycle";
        if (clock_edge % 2 == 0) return $sformatf("bit %0d reset cycle", 5 - (clock_edge - 2) / 2);
        return $sformatf("bit %0d integrate cycle", 5 - (clock_edge - 3) / 2);
    endfunction

    // Pre-trim offsets for the PD cases, spread over the span
    function automatic real spread_offset(input int index);
        return (-8.1 + ((index * 37) % 163) * 0.1) * 1e-3;
    endfunction

    initial begin
        real lsb, pretrim, centre;
        int number;
        string path;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "sar_bench: no +params=FILE");
        if ($value$plusargs("part=%d", part) && $value$plusargs("parts=%d", parts)) ;
        if (parts < 1 || part < 0 || part >= parts) $fatal(1, "sar_bench: bad +part or +parts");
        model.load(path);
        save_nominal();

        // An asynchronous clear acts in RTL only on an edge, so the inputs start unknown.
        #1;
        RSTN = 1'b0;
        PD = 1'b1;
        lsb = nominal_weight[0];

        // Pre-trim offsets across and beyond the span
        for (int step = -24; step <= 24; step++) begin
            pretrim = step * 0.5e-3;
            offset_case($sformatf("offset %+.2f mV", pretrim * 1e3), pretrim, 0.0, 0.0, 0);
        end

        // Fine steps near the mid-scale carry, the carries of bit 4 and the span's ends
        for (int carry = 0; carry < 9; carry++) begin
            centre = (carry_codes[carry] - 32) * lsb;
            for (int step = carry < 3 ? -5 : -2; step <= (carry < 3 ? 5 : 2); step++) begin
                pretrim = centre + step * 0.07e-3;
                offset_case($sformatf("offset %+.3f mV near code %0d", pretrim * 1e3, carry_codes[carry]),
                            pretrim, 0.0, 0.0, 0);
            end
        end

        // Comparator offset
        for (int sign = -1; sign <= 1; sign += 2)
            for (int size = 0; size < 2; size++)
                for (int index = 0; index < 5; index++)
                    offset_case($sformatf("offset %+.2f mV, comparator offset %+.1f mV",
                                          comparator_cases[index] * 1e3, sign * (size == 0 ? 2.0 : 4.5)),
                                comparator_cases[index], sign * (size == 0 ? 2.0e-3 : 4.5e-3), 0.0, 0);

        // Mid-scale DNL of 0.1 LSB either way
        for (int sign = -1; sign <= 1; sign += 2)
            for (int step = -4; step <= 4; step++) begin
                pretrim = step * 0.1e-3;
                offset_case($sformatf("offset %+.2f mV, bit 5 %+.1f LSB", pretrim * 1e3, sign * 0.1),
                            pretrim, 0.0, sign * 0.1, 0);
            end

        // Slow loop with large early residuals, for the reset cycle
        for (int index = 0; index < 8; index++)
            offset_case($sformatf("offset %+.2f mV, slow loop", slow_cases[index] * 1e3),
                        slow_cases[index], 0.0, 0.0, 1);

        // PD pulses in every phase of the search
        number = 0;
        for (int clock_edge = 1; clock_edge < SEARCH_EDGES; clock_edge++)
            for (int phase = 0; phase < 6; phase++) begin
                real width;
                width = pd_widths[(clock_edge * 6 + phase) % 9];
                pd_case($sformatf("PD %.0f ns, %s, %s", width, cycle_name(clock_edge), phase_names[phase]),
                        spread_offset(number), clock_edge, phase_delays[phase], width, 1);
                number++;
            end

        // Right after the release, before the first edge
        for (int index = 0; index < 3; index++) begin
            pd_case($sformatf("PD %.0f ns, 2 ns after the start", pd_widths[index * 4]),
                    spread_offset(number), 0, 2.0, pd_widths[index * 4], 1);
            number++;
        end

        // Short pulses mid-phase in every cycle
        for (int clock_edge = 1; clock_edge < SEARCH_EDGES; clock_edge++)
            for (int phase = 1; phase < 6; phase += 3) begin
                pd_case($sformatf("PD 3 ns, %s, %s", cycle_name(clock_edge), phase_names[phase]),
                        spread_offset(number), clock_edge, phase_delays[phase], 3.0, 1);
                number++;
            end

        // PD edges on clock edges, and two pulses in one search
        pd_case("PD 500 ns from the rising edge into bit 5 integrate", spread_offset(number++), 3, 0.0, 500.0, 1);
        pd_case("PD 1000 ns from the rising edge into bit 2 reset", spread_offset(number++), 8, 0.0, 1000.0, 1);
        pd_case("PD 500 ns from the falling edge in bit 3 integrate", spread_offset(number++), 7, 500.0, 500.0, 1);
        pd_case("PD 1000 ns from the falling edge in bit 0 integrate", spread_offset(number++), 13, 500.0, 1000.0, 1);
        pd_case("two PD pulses of 3 ns in bit 4 integrate", spread_offset(number++), 5, 750.0, 3.0, 2);
        pd_case("two PD pulses of 300 ns in bit 1 reset", spread_offset(number++), 10, 250.0, 300.0, 2);

        #(PERIOD_NS);
        $display("part %0d of %0d: final codes %0d on the nearest code, %0d below it, %0d above it",
                 part, parts, codes_nearest, codes_below, codes_above);
        $display("part %0d of %0d: %0d strobes with the sign checked", part, parts, signs_checked);
        $display("part %0d of %0d: %0d cases, %0d failed checks", part, parts, cases_run, failures);
        $finish;
    end

endmodule
