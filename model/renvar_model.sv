`timescale 1ns/1ps

module renvar_model (
    input  logic       rf_in,
    output real        rf_out,
    input  real        vdd_pa,
    input  real        vdd_drv,
    input  real        vdd_aux,
    input  logic       pd,
    input  logic [3:0] code,
    input  logic       det_rst,
    input  logic       ref_sel,
    input  logic       cmp_clk,
    output logic       cmp_out,
    output real        drain_peak,
    output real        p_pa_mw,
    output real        p_drv_mw,
    output real        p_aux_mw,
    output real        pout_mw
);

    localparam int  MAX_POINTS   = 16;
    localparam real RF_PERIOD_NS = 1.0 / 2.4;
    localparam real STEP_NS      = 0.05;
    localparam real R_LOAD       = 50.0;

    // keys of one number, the required ones first
    localparam int REQUIRED = 11;
    localparam int SCALARS  = 14;

    // parameter file
    real vdd;
    real temp;
    real pin_mw;
    real trip_vdd;
    real trip_low_vdd;
    real lsb_vdd;
    real cmp_delay_ns;
    real hold_tau_ns;
    real wake_delay_ns;
    real wake_tau_ns;
    real code_tau_ns;
    real p_pa_pd_mw;
    real p_drv_pd_mw;
    real p_aux_pd_mw;

    int  point_count;
    real point_code     [MAX_POINTS];
    real point_peak_v   [MAX_POINTS];
    real point_pout_dbm [MAX_POINTS];
    real point_p_pa_mw  [MAX_POINTS];
    real point_p_drv_mw [MAX_POINTS];
    real point_p_aux_mw [MAX_POINTS];

    bit  loaded = 0;

    // state
    real     peak_target;
    real     amplitude_target;
    real     peak_tracked;
    real     amplitude_tracked;
    real     wake;
    real     hold;
    real     hold_max;
    bit      hold_valid;
    bit      code_valid;
    bit      running;
    realtime last_time;
    realtime last_rf_edge;
    realtime run_start;
    int      strobe_count;

    // linear interpolation between points
    function automatic int segment(input real x);
        int i;
        i = 0;
        while (i < point_count - 2 && x > point_code[i + 1])
            i++;
        return i;
    endfunction

    function automatic real blend(input real x, input int i, input real y0, input real y1);
        return y0 + (y1 - y0) * (x - point_code[i]) / (point_code[i + 1] - point_code[i]);
    endfunction

    function automatic real peak_v(input real x, input real supply);
        int i;
        i = segment(x);
        return supply * blend(x, i, point_peak_v[i] / vdd, point_peak_v[i + 1] / vdd);
    endfunction

    function automatic real pout_dbm(input real x, input real supply);
        int i;
        i = segment(x);
        return blend(x, i, point_pout_dbm[i], point_pout_dbm[i + 1]) + 20.0 * $log10(supply / vdd);
    endfunction

    function automatic real p_pa(input real x, input real supply);
        int i;
        i = segment(x);
        return blend(x, i, point_p_pa_mw[i], point_p_pa_mw[i + 1]) * (supply / vdd) ** 2;
    endfunction

    function automatic real p_drv(input real x, input real supply);
        int i;
        i = segment(x);
        return blend(x, i, point_p_drv_mw[i], point_p_drv_mw[i + 1]) * (supply / vdd) ** 2;
    endfunction

    function automatic real p_aux(input real x, input real supply);
        int i;
        i = segment(x);
        return blend(x, i, point_p_aux_mw[i], point_p_aux_mw[i + 1]) * supply / vdd;
    endfunction

    function automatic real amplitude(input real power_dbm);
        return $sqrt(2.0 * R_LOAD * 1e-3 * 10.0 ** (power_dbm / 10.0));
    endfunction

    function automatic real pae_pct(input real x);
        real supply_mw;
        supply_mw = p_pa(x, vdd_pa) + p_drv(x, vdd_drv) + p_aux(x, vdd_aux);
        return 100.0 * (10.0 ** (pout_dbm(x, vdd_pa) / 10.0) - pin_mw) / supply_mw;
    endfunction

    function automatic real settle(input real value, input real target, input real dt, input real tau);
        return target + (value - target) * $exp(-dt / tau);
    endfunction

    // parameter file
    function automatic bit finite(input real x);
        return x == x && x - x == 0.0;
    endfunction

    function automatic int scalar_index(input string key);
        if (key == "vdd")           return 0;
        if (key == "temp")          return 1;
        if (key == "pin_mw")        return 2;
        if (key == "trip_vdd")      return 3;
        if (key == "trip_low_vdd")  return 4;
        if (key == "lsb_vdd")       return 5;
        if (key == "cmp_delay_ns")  return 6;
        if (key == "hold_tau_ns")   return 7;
        if (key == "wake_delay_ns") return 8;
        if (key == "wake_tau_ns")   return 9;
        if (key == "code_tau_ns")   return 10;
        if (key == "p_pa_pd_mw")    return 11;
        if (key == "p_drv_pd_mw")   return 12;
        if (key == "p_aux_pd_mw")   return 13;
        return -1;
    endfunction

    task automatic load(input string path);
        int    fd;
        int    line_number;
        int    fields;
        int    cut;
        string line;
        string key;
        string extra;
        real   value;
        real   c;
        real   pk;
        real   po;
        real   pa;
        real   pdv;
        real   pax;
        int    index;
        bit    [SCALARS - 1:0] seen;

        loaded = 0;
        point_count = 0;
        p_pa_pd_mw = 0.0;
        p_drv_pd_mw = 0.0;
        p_aux_pd_mw = 0.0;
        seen = '0;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "renvar_model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && cut == line.len())
                    cut = i;
            line = line.substr(0, cut - 1);
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key == "")
                continue;

            if (key == "point") begin
                fields = $sscanf(line, "%s %f %f %f %f %f %f %s", key, c, pk, po, pa, pdv, pax, extra);
                if (fields != 7 || !finite(c) || !finite(pk) || !finite(po) || !finite(pa)
                        || !finite(pdv) || !finite(pax))
                    $fatal(1, "renvar_model: %s line %0d: a point needs six numbers", path, line_number);
                if (c != $floor(c) || c < 0 || c > 15)
                    $fatal(1, "renvar_model: %s line %0d: code %g is not 0 to 15", path, line_number, c);
                if (point_count > 0 && c <= point_code[point_count - 1])
                    $fatal(1, "renvar_model: %s line %0d: points are not in ascending code", path,
                           line_number);
                if (pk <= 0 || pa <= 0 || pdv <= 0 || pax <= 0)
                    $fatal(1, "renvar_model: %s line %0d: peak and powers must be positive", path,
                           line_number);
                point_code[point_count]     = c;
                point_peak_v[point_count]   = pk;
                point_pout_dbm[point_count] = po;
                point_p_pa_mw[point_count]  = pa;
                point_p_drv_mw[point_count] = pdv;
                point_p_aux_mw[point_count] = pax;
                point_count++;
                continue;
            end

            fields = $sscanf(line, "%s %f %s", key, value, extra);
            if (fields != 2 || !finite(value))
                $fatal(1, "renvar_model: %s line %0d: %s needs one number", path, line_number, key);

            index = scalar_index(key);
            if (index < 0)
                $fatal(1, "renvar_model: %s line %0d: unknown key %s", path, line_number, key);
            if (seen[index])
                $fatal(1, "renvar_model: %s line %0d: %s is given twice", path, line_number, key);
            seen[index] = 1;
            case (index)
                0:  vdd           = value;
                1:  temp          = value;
                2:  pin_mw        = value;
                3:  trip_vdd      = value;
                4:  trip_low_vdd  = value;
                5:  lsb_vdd       = value;
                6:  cmp_delay_ns  = value;
                7:  hold_tau_ns   = value;
                8:  wake_delay_ns = value;
                9:  wake_tau_ns   = value;
                10: code_tau_ns   = value;
                11: p_pa_pd_mw    = value;
                12: p_drv_pd_mw   = value;
                13: p_aux_pd_mw   = value;
            endcase
        end
        $fclose(fd);

        if (seen[REQUIRED - 1:0] != '1)
            $fatal(1, "renvar_model: %s lacks a required key (found %b of vdd to code_tau_ns)", path,
                   seen[REQUIRED - 1:0]);
        if (point_count < 3)
            $fatal(1, "renvar_model: %s holds %0d points, at least 3 are needed", path, point_count);
        if (point_code[0] != 0 || point_code[point_count - 1] != 15)
            $fatal(1, "renvar_model: %s must hold points at code 0 and code 15", path);
        if (vdd <= 0 || trip_vdd <= 0 || trip_low_vdd <= 0 || lsb_vdd <= 0 || pin_mw < 0)
            $fatal(1, "renvar_model: %s: vdd, trips and lsb must be positive", path);
        if (cmp_delay_ns < 0 || wake_delay_ns < 0 || hold_tau_ns <= 0 || wake_tau_ns <= 0
                || code_tau_ns <= 0)
            $fatal(1, "renvar_model: %s: delays must not be negative, time constants must be positive",
                   path);
        loaded = 1;
        last_time = $realtime;
        retarget();
        peak_tracked = peak_target;
        amplitude_tracked = amplitude_target;
    endtask

    // settled values at the present code and supplies
    task automatic retarget;
        if (!loaded)
            return;
        code_valid = !$isunknown(code);
        if (code_valid) begin
            peak_target = peak_v(code, vdd_pa);
            amplitude_target = amplitude(pout_dbm(code, vdd_pa));
        end
    endtask

    // state carried from last_time to now, with the targets of that interval
    task automatic advance;
        real     dt;
        bit      alive;
        realtime now;

        now = $realtime;
        dt = now - last_time;
        last_time = now;

        alive = pd === 1'b0 && now - last_rf_edge <= 2.0 * RF_PERIOD_NS;
        if (alive && !loaded)
            $fatal(1, "renvar_model: the PA runs with no parameter file loaded");
        if (!loaded)
            return;

        if (alive && !running)
            run_start = now;
        running = alive;

        // envelope: wake after pd falls, code changes
        if (running && now - run_start >= wake_delay_ns)
            wake = 1.0 - $exp(-(now - run_start - wake_delay_ns) / wake_tau_ns);
        else
            wake = 0.0;
        if (running) begin
            peak_tracked = settle(peak_tracked, peak_target, dt, code_tau_ns);
            amplitude_tracked = settle(amplitude_tracked, amplitude_target, dt, code_tau_ns);
        end else begin
            peak_tracked = peak_target;
            amplitude_tracked = amplitude_target;
        end
        drain_peak = vdd_pa + wake * (peak_tracked - vdd_pa);
        rf_out = wake * amplitude_tracked;
        pout_mw = 1e3 * rf_out ** 2 / (2.0 * R_LOAD);

        // supply powers
        if (pd !== 1'b0) begin
            p_pa_mw = p_pa_pd_mw;
            p_drv_mw = p_drv_pd_mw;
            p_aux_mw = p_aux_pd_mw;
        end else if (code_valid) begin
            p_aux_mw = p_aux(code, vdd_aux);
            p_pa_mw = wake > 0 ? p_pa(code, vdd_pa) : p_pa_pd_mw;
            p_drv_mw = wake > 0 ? p_drv(code, vdd_drv) : p_drv_pd_mw;
        end

        // peak hold
        if (pd !== 1'b0 || det_rst !== 1'b0) begin
            hold = 0.0;
            hold_max = 0.0;
            hold_valid = det_rst === 1'b1 || pd === 1'b1;
        end else begin
            hold = settle(hold, hold_max, dt, hold_tau_ns);
            if (drain_peak > hold_max)
                hold_max = drain_peak;
            if (!code_valid)
                hold_valid = 0;
        end
    endtask

    initial begin
        rf_out = 0.0;
        drain_peak = 0.0;
        p_pa_mw = 0.0;
        p_drv_mw = 0.0;
        p_aux_mw = 0.0;
        pout_mw = 0.0;
        cmp_out = 1'b0;
        wake = 0.0;
        hold = 0.0;
        hold_max = 0.0;
        hold_valid = 0;
        code_valid = 0;
        running = 0;
        last_time = 0;
        last_rf_edge = -1e9;
        run_start = 0;
        strobe_count = 0;
        forever begin
            #(STEP_NS);
            advance();
            retarget();
        end
    end

    // a restart of the drive counts from its first edge
    always @(rf_in) begin
        advance();
        if (rf_in === 1'b0 || rf_in === 1'b1) begin
            last_rf_edge = $realtime;
            if (!running)
                advance();
        end
    end

    always @(code or vdd_pa or vdd_drv or vdd_aux) begin
        advance();
        retarget();
    end

    always @(det_rst) advance();

    always @(pd) begin
        advance();
        if (pd !== 1'b0) begin
            strobe_count++;
            cmp_out = 1'b0;
        end
    end

    // comparator: a decision on each rising cmp_clk, settled cmp_delay_ns later. The strobe's
    // number travels with the decision, so a pd or a later strobe in between discards it.
    logic [32:0] decision;

    always @(posedge cmp_clk) begin
        advance();
        if (pd === 1'b0 && loaded) begin
            strobe_count++;
            decision <= #(cmp_delay_ns) {strobe_count[31:0], compare()};
        end
    end

    always @(decision)
        if (decision[32:1] == strobe_count[31:0] && pd === 1'b0)
            cmp_out = decision[0];

    function automatic logic compare;
        real reference;
        if (!hold_valid || $isunknown(ref_sel))
            return 1'bx;
        reference = vdd_aux * (ref_sel ? trip_low_vdd : trip_vdd);
        return hold > reference;
    endfunction

endmodule
