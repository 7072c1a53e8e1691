`timescale 1ns/1fs

module logic_bench;

    localparam real CLOCK_NS   = 10.0;
    localparam real RF_HALF_NS = 1.0 / 4.8;
    localparam int  LIMIT      = 80;
    localparam int  MAX_POINTS = 16;
    localparam int  MAX_ALLOWED = 16;

    // a decision this close to the reference may go either way in the model
    localparam real FLOOR_V = 1e-4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       rf_in = 1'b0;
    bit         rf_running = 1'b1;
    real        vdd_pa = 1.2;
    real        vdd_drv = 1.2;
    real        vdd_aux = 1.2;

    logic [3:0] code;
    logic       det_rst, cmp_clk, ref_sel, done, cal_err;
    logic       cmp_model;
    wire        cmp_line;
    real        rf_out, drain_peak, p_pa_mw, p_drv_mw, p_aux_mw, pout_mw;

    assign cmp_line = cmp_model;

    renvar_model model (
        .rf_in, .rf_out, .vdd_pa, .vdd_drv, .vdd_aux, .pd, .code, .det_rst, .ref_sel, .cmp_clk,
        .cmp_out(cmp_model), .drain_peak, .p_pa_mw, .p_drv_mw, .p_aux_mw, .pout_mw
    );

    renvar_cal dut (
        .clk, .rst_n, .start, .pd, .cmp(cmp_line),
        .code, .det_rst, .cmp_clk, .ref_sel, .done, .cal_err
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    initial forever begin
        #(RF_HALF_NS);
        if (rf_running)
            rf_in = ~rf_in;
    end

    int strobes = 0;
    always @(posedge cmp_clk) strobes++;

    // bookkeeping
    string params_dir;
    int    failures = 0;
    int    cases = 0;
    int    case_failures;
    string case_name;
    string outcome;

    task automatic check(input bit condition, input string detail);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("MISS %s: %s", case_name, detail);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        outcome = "";
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case;
        if (case_failures == 0)
            $display("pass %s: %s", case_name, outcome);
    endtask

    // operating point of the model, parsed here from the same file
    int  point_count;
    real point_code [MAX_POINTS];
    real point_peak [MAX_POINTS];

    task automatic read_points(input string path);
        int    fd;
        int    cut;
        string line;
        string key;
        real   c, peak, pout, pa, pdrv, paux;

        point_count = 0;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "logic_bench: cannot open %s", path);
        while ($fgets(line, fd) != 0) begin
            cut = line.len();
            for (int i = line.len() - 1; i >= 0; i--)
                if (line[i] == "#")
                    cut = i;
            line = line.substr(0, cut - 1);
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key != "point")
                continue;
            if ($sscanf(line, "%s %f %f %f %f %f %f", key, c, peak, pout, pa, pdrv, paux) != 7)
                $fatal(1, "logic_bench: unreadable point in %s: %s", path, line);
            point_code[point_count] = c;
            point_peak[point_count] = peak;
            point_count++;
        end
        $fclose(fd);
        if (point_count < 2)
            $fatal(1, "logic_bench: %s holds %0d points", path, point_count);
    endtask

    // settled drain peak over the model's vdd at code c
    function automatic real ratio(input int c);
        int i;
        i = 0;
        while (i < point_count - 2 && c > point_code[i + 1])
            i++;
        return (point_peak[i] + (point_peak[i + 1] - point_peak[i]) * (c - point_code[i])
                / (point_code[i + 1] - point_code[i])) / model.vdd;
    endfunction

    // conditions seen by each strobe: 0 presence, 1 to 4 search, 5 verify, 6 retry
    real step_trip [7];
    real step_vdd_pa [7];
    real step_vdd_aux [7];
    bit  stuck_low;
    bit  stuck_high;
    bit  rf_dead;
    realtime alive_since;
    realtime run_edge;

    // outcomes that the sequence allows
    int allowed_count;
    int allowed_code [MAX_ALLOWED];
    bit allowed_done [MAX_ALLOWED];
    bit allowed_err [MAX_ALLOWED];
    int allowed_cycles [MAX_ALLOWED];

    // 0 low, 1 high, 2 either
    function automatic int decide(input int step, input int c, input bit sel);
        real     peak, reference, strobe_time, shortfall, short_hold;
        if (stuck_low)
            return 0;
        if (stuck_high)
            return 1;
        peak = rf_dead ? step_vdd_pa[step] : step_vdd_pa[step] * ratio(c);
        reference = step_vdd_aux[step] * (sel ? model.trip_low_vdd : step_trip[step]);
        strobe_time = run_edge + (12 + 3 * step) * CLOCK_NS;
        shortfall = 0.0;
        if (!rf_dead) begin
            if (strobe_time - alive_since <= model.wake_delay_ns)
                shortfall = peak - step_vdd_pa[step];
            else
                shortfall = (peak - step_vdd_pa[step])
                          * $exp(-(strobe_time - alive_since - model.wake_delay_ns) / model.wake_tau_ns);
        end
        short_hold = peak * $exp(-CLOCK_NS / model.hold_tau_ns);
        if (reference < peak - shortfall - short_hold - FLOOR_V)
            return 1;
        if (reference >= peak + FLOOR_V)
            return 0;
        return 2;
    endfunction

    task automatic allow(input int c, input bit d, input bit e, input int cycles);
        for (int i = 0; i < allowed_count; i++)
            if (allowed_code[i] == c && allowed_done[i] == d && allowed_err[i] == e
                    && allowed_cycles[i] == cycles)
                return;
        allowed_code[allowed_count] = c;
        allowed_done[allowed_count] = d;
        allowed_err[allowed_count] = e;
        allowed_cycles[allowed_count] = cycles;
        allowed_count++;
    endtask

    // the calibration sequence, with every undecided strobe taken both ways
    function automatic bit taken(input int decision, input int choice, input int step);
        return decision == 2 ? choice[step] : decision[0];
    endfunction

    task automatic reference_sequence;
        int n;

        allowed_count = 0;
        for (int choice = 0; choice < 128; choice++) begin
            if (!taken(decide(0, 7, 1), choice, 0)) begin
                allow(15, 0, 1, 13);
                continue;
            end

            n = 0;
            for (int b = 3; b >= 0; b--)
                if (taken(decide(4 - b, (n | (1 << b)) - 1, 0), choice, 4 - b))
                    n = n | (1 << b);

            if (!taken(decide(5, n, 0), choice, 5))
                allow(n, 1, 0, 28);
            else if (n == 15)
                allow(15, 0, 1, 28);
            else if (!taken(decide(6, n + 1, 0), choice, 6))
                allow(n + 1, 1, 0, 31);
            else
                allow(15, 0, 1, 31);
        end
    endtask

    function automatic string allowed_text;
        string text;
        text = "";
        for (int i = 0; i < allowed_count; i++) begin
            if (i > 0)
                text = {text, " or "};
            text = {text, $sformatf("code %0d done %0b cal_err %0b in %0d cycles", allowed_code[i],
                                    allowed_done[i], allowed_err[i], allowed_cycles[i])};
        end
        return text;
    endfunction

    // case set-up
    task automatic use_corner(input string corner, input real supply = 0.0);
        string path;
        path = {params_dir, "/", corner, ".txt"};
        model.load(path);
        read_points(path);
        set_supplies(supply > 0.0 ? supply : model.vdd);
        stuck_low = 0;
        stuck_high = 0;
        rf_dead = 0;
        release cmp_line;
        rf_running = 1;
    endtask

    task automatic set_supplies(input real supply);
        vdd_pa = supply;
        vdd_drv = supply;
        vdd_aux = supply;
    endtask

    task automatic steady_steps;
        for (int s = 0; s < 7; s++) begin
            step_trip[s] = model.trip_vdd;
            step_vdd_pa[s] = vdd_pa;
            step_vdd_aux[s] = vdd_aux;
        end
    endtask

    // crossing of the reference between codes: trip at ratio(k) less a share of the next step
    function automatic real trip_at(input real crossing);
        int below;
        real share;
        if (crossing < 0)
            return ratio(0) + (-crossing) * (ratio(0) - ratio(1));
        if (crossing > 15)
            return ratio(15) - (crossing - 15) * (ratio(14) - ratio(15));
        below = $floor(crossing);
        share = crossing - below;
        if (below == 15)
            return ratio(15);
        return ratio(below) - share * (ratio(below) - ratio(below + 1));
    endfunction

    task automatic settle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic power_up_settled;
        if (pd) begin
            pd = 1'b0;
            alive_since = $realtime;
        end
        settle(60);
    endtask

    // one calibration from a start pulse, or from the fall of pd with start_in_pd
    int  observed_cycles;
    int  drift_step = -1;
    real drift_trip;

    task automatic run(input bit start_in_pd = 0);
        observed_cycles = -1;
        @(negedge clk);
        if (start_in_pd) begin
            pd = 1'b0;
            alive_since = $realtime;
        end else begin
            start = 1'b1;
        end
        run_edge = $realtime + CLOCK_NS / 2;
        for (int edge_index = 0; edge_index <= LIMIT; edge_index++) begin
            @(posedge clk);
            #1;
            if (edge_index == 0)
                start = 1'b0;
            if (drift_step >= 0 && edge_index == 10 + 3 * drift_step)
                model.trip_vdd = drift_trip;
            if (edge_index > 0 && (done || cal_err)) begin
                observed_cycles = edge_index;
                break;
            end
        end
        drift_step = -1;
    endtask

    function automatic bit known_code;
        return (^code) !== 1'bx;
    endfunction

    task automatic check_result;
        bit         matched;
        int         strobes_after;
        logic [3:0] end_code;
        logic       end_done, end_err;

        reference_sequence();
        matched = 0;
        for (int i = 0; i < allowed_count; i++)
            if (known_code() && int'(code) == allowed_code[i] && done === allowed_done[i]
                    && cal_err === allowed_err[i] && observed_cycles == allowed_cycles[i])
                matched = 1;
        check(matched, $sformatf("code %0d done %b cal_err %b in %0d cycles, expected %s",
                                 code, done, cal_err, observed_cycles, allowed_text()));
        outcome = $sformatf("code %0d done %b cal_err %b in %0d cycles (allowed: %s)", code, done, cal_err,
                            observed_cycles, allowed_text());

        end_code = code;
        end_done = done;
        end_err = cal_err;
        strobes_after = strobes;
        settle(30);
        check(strobes == strobes_after, $sformatf("%0d strobes after the end", strobes - strobes_after));
        check(code === end_code && done === end_done && cal_err === end_err,
              $sformatf("outputs moved after the end: code %0d done %b cal_err %b", code, done, cal_err));
    endtask

    task automatic calibrate_case(input string name);
        begin_case(name);
        steady_steps();
        run();
        check_result();
        end_case();
    endtask

    // pd rises in the second cycle of a step (or the sixth of the wait) and the calibration aborts
    task automatic pd_abort_case(input string name, input int abort_edge);
        int strobes_before;
        begin_case(name);
        use_corner("tt");
        power_up_settled();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (abort_edge - 1) @(negedge clk);
        pd = 1'b1;
        @(negedge clk);
        check(code === 4'd15 && done === 1'b0 && cal_err === 1'b0,
              $sformatf("one cycle after pd rose: code %0d done %b cal_err %b", code, done, cal_err));
        settle(10);
        pd = 1'b0;
        alive_since = $realtime;
        strobes_before = strobes;
        settle(60);
        check(code === 4'd15 && done === 1'b0 && cal_err === 1'b0 && strobes == strobes_before,
              $sformatf("after pd fell: code %0d done %b cal_err %b, %0d strobes", code, done, cal_err,
                        strobes - strobes_before));
        steady_steps();
        run();
        check_result();
        end_case();
    endtask

    function automatic real magnitude(input real x);
        return x < 0 ? -x : x;
    endfunction

    initial begin
        real crossings [7];
        int  nearest;
        real best;
        int  strobes_before;
        logic [3:0] held_code;
        logic held_done, held_err;

        if (!$value$plusargs("params=%s", params_dir))
            $fatal(1, "logic_bench: no +params=DIR");

        use_corner("tt");
        alive_since = 0;
        rst_n = 1'b0;
        settle(3);
        rst_n = 1'b1;
        settle(60);

        // recorded corners at their own supply, then the ends of the rail at typical
        use_corner("tt");
        calibrate_case("tt");
        use_corner("ss_hot");
        settle(20);
        calibrate_case("ss_hot");
        use_corner("ss_cold");
        settle(20);
        calibrate_case("ss_cold");
        use_corner("ff_cold");
        settle(20);
        calibrate_case("ff_cold");
        use_corner("tt", 1.08);
        settle(20);
        calibrate_case("tt at 1.08 V");
        use_corner("tt", 1.32);
        settle(20);
        calibrate_case("tt at 1.32 V");

        // The trip is moved after load to place the crossing half a step from a code, so that the
        // result follows from where the crossing lies rather than from the corner's own trip.
        crossings[0] = -0.5;
        crossings[1] = 0.5;
        crossings[2] = 6.5;
        crossings[3] = 7.5;
        crossings[4] = 13.5;
        crossings[5] = 14.5;
        crossings[6] = 15.5;
        for (int i = 0; i < 7; i++) begin
            use_corner("tt");
            model.trip_vdd = trip_at(crossings[i]);
            settle(5);
            calibrate_case($sformatf("crossing at code %.1f", crossings[i]));
        end

        // The trip is moved after load onto the peak of the code nearest the recorded crossing, as a
        // detector error of up to half a step would, so that one decision is a tie.
        use_corner("tt");
        nearest = 1;
        best = 1e9;
        for (int c = 1; c < 15; c++)
            if (magnitude(ratio(c) - model.trip_vdd) < best) begin
                best = magnitude(ratio(c) - model.trip_vdd);
                nearest = c;
            end
        model.trip_vdd = ratio(nearest);
        settle(5);
        calibrate_case($sformatf("trip on the peak at code %0d", nearest));

        // The trip is placed after load a quarter step below code 7 and drifts down by one step
        // before the verify, so that the verify reads high at n and the retry at n + 1 reads low.
        use_corner("tt");
        model.trip_vdd = trip_at(6.25);
        settle(5);
        begin_case("trip drifts before the verify");
        steady_steps();
        drift_trip = trip_at(7.25);
        drift_step = 5;
        step_trip[5] = drift_trip;
        step_trip[6] = drift_trip;
        run();
        check_result();
        end_case();

        // The same with a drift of two steps, so that the retry reads high as well.
        use_corner("tt");
        model.trip_vdd = trip_at(6.25);
        settle(5);
        begin_case("trip drifts past the retry");
        steady_steps();
        drift_trip = trip_at(8.25);
        drift_step = 5;
        step_trip[5] = drift_trip;
        step_trip[6] = drift_trip;
        run();
        check_result();
        end_case();

        // start while pd is high is held until pd falls, and the wait counts from the fall
        begin_case("start during pd");
        use_corner("tt");
        pd = 1'b1;
        settle(5);
        strobes_before = strobes;
        held_code = code;
        held_done = done;
        held_err = cal_err;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        settle(20);
        check(strobes == strobes_before && code === held_code && done === held_done && cal_err === held_err,
              $sformatf("calibration ran while pd was high (%0d strobes, code %0d done %b cal_err %b)",
                        strobes - strobes_before, code, done, cal_err));
        steady_steps();
        run(1);
        check_result();
        end_case();

        // pd in each step, sampled in the step's second cycle
        pd_abort_case("pd in the wait", 5);
        pd_abort_case("pd in the presence step", 12);
        pd_abort_case("pd in search step 3", 15);
        pd_abort_case("pd in search step 2", 18);
        pd_abort_case("pd in search step 1", 21);
        pd_abort_case("pd in search step 0", 24);
        pd_abort_case("pd in the verify", 27);

        // a second start after done, once the part has heated to ss_hot
        begin_case("start again after done");
        use_corner("tt");
        settle(20);
        steady_steps();
        run();
        check_result();
        use_corner("ss_hot");
        settle(20);
        steady_steps();
        fork
            run();
            begin
                repeat (5) @(posedge clk);
                #1;
                check(done === 1'b0, "done stayed high during the second calibration");
            end
        join
        check_result();
        end_case();

        // faults around the logic
        use_corner("tt");
        force cmp_line = 1'b0;
        stuck_low = 1;
        settle(5);
        calibrate_case("comparator stuck low");

        use_corner("tt");
        force cmp_line = 1'b1;
        stuck_high = 1;
        settle(5);
        calibrate_case("comparator stuck high");

        use_corner("tt");
        rf_running = 0;
        rf_in = 1'b0;
        rf_dead = 1;
        settle(5);
        calibrate_case("dead PA, rf_in static");
        rf_running = 1;

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
