`timescale 1ns/1ps

module model_cal;

    localparam real TRIP_VDD = 2.2;
    localparam int  TIMEOUT_CYCLES = 200;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       pd = 1;
    logic       rf_in = 0;
    logic [3:0] code;
    logic       det_rst;
    logic       cmp_clk;
    logic       ref_sel;
    logic       done;
    logic       cal_err;
    logic       cmp_out;
    real        supply;
    real        rf_out;
    real        drain_peak;
    real        p_pa_mw;
    real        p_drv_mw;
    real        p_aux_mw;
    real        pout_mw;
    string      path;
    real        crossing;
    int         crossed;
    int         cycles;

    renvar_cal logic_block (
        .clk, .rst_n, .start, .pd, .cmp(cmp_out), .code, .det_rst, .cmp_clk, .ref_sel, .done, .cal_err
    );

    renvar_model analog (
        .rf_in, .rf_out, .vdd_pa(supply), .vdd_drv(supply), .vdd_aux(supply), .pd, .code, .det_rst,
        .ref_sel, .cmp_clk, .cmp_out, .drain_peak, .p_pa_mw, .p_drv_mw, .p_aux_mw, .pout_mw
    );

    always #(1.0 / 4.8) rf_in = ~rf_in;
    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("params=%s", path) || !$value$plusargs("vdd=%f", supply))
            $fatal(1, "model_cal: +params=FILE and +vdd=VOLTS are needed");
        analog.load(path);

        // reset, then start with pd released as the top bench does
        #22 rst_n = 1;
        #10 start = 1;
        #10 pd = 0;
        #10 start = 0;

        cycles = 0;
        while (!done && !cal_err && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!done && !cal_err)
            $fatal(1, "model_cal: no done and no cal_err %0d cycles after start", TIMEOUT_CYCLES);

        // the held code settles on the model's own time constants
        #200;
        // fractional crossing, between the two codes whose peaks lie either side of 2.2 vdd
        crossed = 0;
        crossing = analog.peak_v(0, supply) <= TRIP_VDD * supply ? 0 : 15;
        for (int c = 0; c < 15; c++)
            if (!crossed && analog.peak_v(c, supply) > TRIP_VDD * supply
                    && analog.peak_v(c + 1, supply) <= TRIP_VDD * supply) begin
                crossing = c + (analog.peak_v(c, supply) - TRIP_VDD * supply)
                    / (analog.peak_v(c, supply) - analog.peak_v(c + 1, supply));
                crossed = 1;
            end

        $display("calibrated_code = %0d", code);
        $display("cal_done = %0d", done);
        $display("cal_err = %0d", cal_err);
        $display("crossing_code = %.6f", crossing);
        $display("crossing_inside = %0d", crossed);
        $display("model_pout_dbm = %.6f", 10.0 * $log10(pout_mw));
        $display("model_peak_v = %.6f", drain_peak);
        $finish;
    end

endmodule
