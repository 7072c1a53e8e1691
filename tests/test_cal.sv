`timescale 1ns/1ps

module test_cal;

    localparam int NEVER = 99;
    localparam int STEP_TIMEOUT = 80;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic [3:0] code;
    logic       det_rst, cmp_clk, ref_sel, done, cal_err;

    int passed = 0;
    int failed = 0;
    int cycle = 0;
    int start_cycle = 0;
    int finish_cycle = 0;
    bit reset_seen = 1'b0;

    renvar_cal dut (
        .clk, .rst_n, .start, .pd, .cmp,
        .code, .det_rst, .cmp_clk, .ref_sel, .done, .cal_err
    );

    always #5 clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    // comparator stand-in
    // With ref_sel low the peak is over the reference below code K (over_below). With ref_sel high it is
    // over the presence level up to presence_limit. flip_code reads high on its flip_visit-th strobe
    // and flip_second on its first, as noisy decisions would.
    int  over_below = 8;
    int  presence_limit = 15;
    int  flip_code = NEVER;
    int  flip_visit = 0;
    int  flip_second = NEVER;
    int  visits [16];
    bit  stuck_low = 0;
    bit  stuck_high = 0;

    initial cmp = 1'bx;

    always @(posedge cmp_clk) begin
        logic decision;
        visits[code] = visits[code] + 1;
        if (ref_sel)
            decision = (int'(code) <= presence_limit);
        else
            decision = (int'(code) < over_below)
                    || (code == flip_code && visits[code] == flip_visit)
                    || (code == flip_second && visits[code] == 1);
        if (stuck_low)
            decision = 1'b0;
        if (stuck_high)
            decision = 1'b1;
        #2 cmp = decision;
    end

    // outputs never unknown after the first reset
    // The reduction XOR is x when any bit is x or z. Icarus 13 returns 1 from $isunknown on a
    // concatenation even when every bit is known.
    always @(negedge rst_n) reset_seen = 1'b1;

    int unknown_samples = 0;
    always @(clk or code or det_rst or cmp_clk or ref_sel or done or cal_err)
        if (reset_seen && (^{code, det_rst, cmp_clk, ref_sel, done, cal_err}) === 1'bx) begin
            if (unknown_samples == 0)
                $display("unknown output at %0t: code %b det_rst %b cmp_clk %b ref_sel %b done %b cal_err %b",
                         $time, code, det_rst, cmp_clk, ref_sel, done, cal_err);
            unknown_samples++;
        end

    // step protocol monitor
    // Every strobe must close a three-cycle step: det_rst high in its first cycle only, cmp_clk high
    // in its third only, code and ref_sel steady throughout.
    logic [3:0] code_history [3];
    logic       det_history [3];
    logic       sel_history [3];
    logic       strobe_history [3];
    int         protocol_errors = 0;
    int         strobes = 0;
    int         first_det_rst = -1;

    always @(posedge clk) begin
        #1;
        for (int i = 2; i > 0; i--) begin
            code_history[i]   = code_history[i - 1];
            det_history[i]    = det_history[i - 1];
            sel_history[i]    = sel_history[i - 1];
            strobe_history[i] = strobe_history[i - 1];
        end
        code_history[0]   = code;
        det_history[0]    = det_rst;
        sel_history[0]    = ref_sel;
        strobe_history[0] = cmp_clk;
        if (det_rst && first_det_rst < 0)
            first_det_rst = cycle;
        if (cmp_clk) begin
            strobes++;
            if (!(det_history[2] && !det_history[1] && !det_history[0]
                  && !strobe_history[1] && !strobe_history[2]
                  && code_history[2] == code_history[0] && code_history[1] == code_history[0]
                  && sel_history[2] == sel_history[0] && sel_history[1] == sel_history[0]))
                protocol_errors++;
        end
    end

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic check_outputs(input string name, input int want_code, input bit want_done,
                                 input bit want_err);
        check(name, code == want_code && done == want_done && cal_err == want_err,
              $sformatf("code %0d done %0b cal_err %0b, expected code %0d done %0b cal_err %0b",
                        code, done, cal_err, want_code, want_done, want_err));
    endtask

    task automatic comparator(input int k, input int presence, input int flip = NEVER,
                              input int visit = 0, input int second = NEVER,
                              input bit low = 0, input bit high = 0);
        over_below = k;
        presence_limit = presence;
        flip_code = flip;
        flip_visit = visit;
        flip_second = second;
        stuck_low = low;
        stuck_high = high;
        foreach (visits[i])
            visits[i] = 0;
    endtask

    task automatic reset_logic();
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        pd = 1'b0;
        #3;
        check("reset", code == 4'd15 && !done && !cal_err && !det_rst && !cmp_clk && !ref_sel,
              $sformatf("after reset code %0d done %0b cal_err %0b det_rst %0b cmp_clk %0b ref_sel %0b",
                        code, done, cal_err, det_rst, cmp_clk, ref_sel));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Inputs change on falling edges. Cycles are counted as the value of cycle after the rising edge
    // that sees the change.
    task automatic pulse_start();
        start = 1'b1;
        start_cycle = cycle + 1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_finish();
        int limit;
        limit = cycle + STEP_TIMEOUT;
        @(negedge clk);
        while (!done && !cal_err && cycle < limit)
            @(negedge clk);
        finish_cycle = cycle;
    endtask

    task automatic calibrate(input string name, input int want_code, input bit want_done,
                             input bit want_err, input int want_cycles);
        int strobes_before;
        strobes_before = strobes;
        protocol_errors = 0;
        pulse_start();
        wait_finish();
        check_outputs(name, want_code, want_done, want_err);
        check({name, " cycles"}, finish_cycle - start_cycle == want_cycles,
              $sformatf("finished after %0d cycles, expected %0d", finish_cycle - start_cycle, want_cycles));
        check({name, " protocol"}, protocol_errors == 0,
              $sformatf("%0d malformed steps", protocol_errors));
        repeat (30) @(negedge clk);
        check({name, " held"}, code == want_code && done == want_done && cal_err == want_err
              && strobes == strobes_before + (want_cycles - 10) / 3,
              $sformatf("code %0d done %0b cal_err %0b, %0d strobes", code, done, cal_err,
                        strobes - strobes_before));
    endtask

    initial begin
        repeat (2) @(negedge clk);

        reset_logic();

        // search results
        comparator(0, 15);
        calibrate("K 0", 0, 1, 0, 28);
        comparator(1, 15);
        calibrate("K 1", 1, 1, 0, 28);
        comparator(7, 15);
        calibrate("K 7", 7, 1, 0, 28);
        comparator(8, 15);
        calibrate("K 8", 8, 1, 0, 28);
        comparator(14, 15);
        calibrate("K 14", 14, 1, 0, 28);
        comparator(15, 15);
        calibrate("K 15", 15, 1, 0, 28);
        comparator(-1, 15);
        calibrate("never over", 0, 1, 0, 28);
        comparator(2, 7);
        calibrate("slow part, presence just met at code 7", 2, 1, 0, 28);

        // failures end at code 15
        comparator(16, 15);
        calibrate("every code over", 15, 0, 1, 28);
        comparator(8, 15, NEVER, 0, NEVER, 1, 0);
        calibrate("cmp stuck low", 15, 0, 1, 13);
        comparator(8, 15, NEVER, 0, NEVER, 0, 1);
        calibrate("cmp stuck high", 15, 0, 1, 28);
        comparator(8, 6);
        calibrate("no presence at code 7", 15, 0, 1, 13);

        // verify retry
        comparator(5, 15, 5, 2);
        calibrate("verify retry", 6, 1, 0, 31);
        comparator(14, 15, 14, 2);
        calibrate("verify retry to 15", 15, 1, 0, 31);
        comparator(5, 15, 5, 2, 6);
        calibrate("verify retry fails", 15, 0, 1, 31);

        // a new calibration replaces a failed one
        comparator(3, 15);
        calibrate("after a failure", 3, 1, 0, 28);

        // pd abort
        comparator(9, 15);
        pulse_start();
        repeat (15) @(negedge clk);
        pd = 1'b1;
        @(negedge clk);
        check_outputs("pd abort", 15, 0, 0);
        repeat (10) @(negedge clk);
        pd = 1'b0;
        first_det_rst = -1;
        repeat (50) @(negedge clk);
        check_outputs("pd abort, no restart", 15, 0, 0);
        check("pd abort, idle", first_det_rst < 0, "a step ran after the abort");

        // start held during pd
        comparator(11, 15);
        pd = 1'b1;
        repeat (3) @(negedge clk);
        pulse_start();
        first_det_rst = -1;
        repeat (20) @(negedge clk);
        check("start during pd, held", first_det_rst < 0 && code == 4'd15 && !done,
              "calibration ran while pd was high");
        pd = 1'b0;
        start_cycle = cycle + 1;
        wait_finish();
        check_outputs("start during pd", 11, 1, 0);
        check("start during pd, wait from pd fall", first_det_rst - start_cycle == 10,
              $sformatf("first step %0d cycles after pd fell, expected 10", first_det_rst - start_cycle));
        check("start during pd, cycles", finish_cycle - start_cycle == 28,
              $sformatf("finished after %0d cycles", finish_cycle - start_cycle));

        // stored code across a pd pulse
        comparator(4, 15);
        repeat (5) @(negedge clk);
        pd = 1'b1;
        first_det_rst = -1;
        repeat (20) @(negedge clk);
        check_outputs("stored code in pd", 11, 1, 0);
        pd = 1'b0;
        repeat (50) @(negedge clk);
        check_outputs("stored code after pd", 11, 1, 0);
        check("stored code, no recalibration", first_det_rst < 0, "a step ran after pd fell");

        // a failure survives a pd pulse
        comparator(8, 15, NEVER, 0, NEVER, 1, 0);
        calibrate("stuck low before pd", 15, 0, 1, 13);
        pd = 1'b1;
        repeat (10) @(negedge clk);
        pd = 1'b0;
        repeat (30) @(negedge clk);
        check_outputs("failure kept across pd", 15, 0, 1);

        // start restarts a running calibration
        comparator(6, 15);
        pulse_start();
        repeat (14) @(negedge clk);
        pulse_start();
        wait_finish();
        check_outputs("restart", 6, 1, 0);
        check("restart cycles", finish_cycle - start_cycle == 28,
              $sformatf("finished %0d cycles after the second start", finish_cycle - start_cycle));

        // start held high runs once
        comparator(10, 15);
        start = 1'b1;
        start_cycle = cycle + 1;
        wait_finish();
        first_det_rst = -1;
        repeat (60) @(negedge clk);
        check_outputs("start held high", 10, 1, 0);
        check("start held high, once", first_det_rst < 0, "a second calibration ran");
        start = 1'b0;

        // reset during a calibration
        comparator(12, 15);
        pulse_start();
        repeat (17) @(negedge clk);
        #2 rst_n = 1'b0;
        #1;
        check("reset mid-run", code == 4'd15 && !done && !cal_err && !det_rst && !cmp_clk && !ref_sel,
              $sformatf("code %0d done %0b cal_err %0b", code, done, cal_err));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        check_outputs("reset mid-run, idle", 15, 0, 0);

        check("no unknown output after reset", unknown_samples == 0,
              $sformatf("%0d samples with x or z", unknown_samples));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
