`timescale 1ns/1ps

// drives the model through a wake, a code change and two strobes, and prints what it saw
module model_probe;

    logic       rf_in = 0;
    logic       pd = 1;
    logic [3:0] code = 4'd15;
    logic       det_rst = 1;
    logic       ref_sel = 0;
    logic       cmp_clk = 0;
    logic       cmp_out;
    real        supply;
    real        rf_out;
    real        drain_peak;
    real        p_pa_mw;
    real        p_drv_mw;
    real        p_aux_mw;
    real        pout_mw;
    real        first_rf;
    string      path;
    int         probe_code;

    renvar_model analog (
        .rf_in, .rf_out, .vdd_pa(supply), .vdd_drv(supply), .vdd_aux(supply), .pd, .code, .det_rst,
        .ref_sel, .cmp_clk, .cmp_out, .drain_peak, .p_pa_mw, .p_drv_mw, .p_aux_mw, .pout_mw
    );

    always #(1.0 / 4.8) rf_in = ~rf_in;

    always @(drain_peak)
        if (first_rf < 0 && drain_peak > supply + 1e-6)
            first_rf = $realtime;

    task strobe(input logic select, output logic decision);
        ref_sel = select;
        det_rst = 1;
        #10 det_rst = 0;
        #10 cmp_clk = 1;
        #(analog.cmp_delay_ns + 0.05) decision = cmp_out;
        #5 cmp_clk = 0;
    endtask

    logic high_trip;
    logic low_trip;
    logic early;

    initial begin
        first_rf = -1;
        if (!$value$plusargs("params=%s", path) || !$value$plusargs("vdd=%f", supply)
                || !$value$plusargs("code=%d", probe_code))
            $fatal(1, "model_probe: +params, +vdd and +code are needed");
        analog.load(path);

        #10 pd = 0;
        #400 code = probe_code;
        #50;
        $display("peak_v = %.6f", drain_peak);
        $display("pout_mw = %.6f", pout_mw);
        $display("p_pa_mw = %.6f", p_pa_mw);
        $display("p_drv_mw = %.6f", p_drv_mw);
        $display("p_aux_mw = %.6f", p_aux_mw);
        $display("first_rf_ns = %.4f", first_rf - 10);
        strobe(0, high_trip);
        strobe(1, low_trip);

        // a decision read before cmp_delay_ns still shows the previous one
        ref_sel = 0;
        det_rst = 1;
        #10 det_rst = 0;
        #10 cmp_clk = 1;
        #(analog.cmp_delay_ns / 2) early = cmp_out;
        #5 cmp_clk = 0;
        $display("cmp_high_ref = %0d", high_trip);
        $display("cmp_low_ref = %0d", low_trip);
        $display("cmp_early = %0d", early);

        code = 4'd4;
        #(analog.code_tau_ns);
        $display("code_step_share = %.4f", (drain_peak - analog.peak_v(probe_code, supply))
                 / (analog.peak_v(4, supply) - analog.peak_v(probe_code, supply)));
        pd = 1;
        #1;
        $display("pd_peak_v = %.6f", drain_peak);
        $display("pd_cmp = %0d", cmp_out);
        $display("pd_pout_mw = %.6f", pout_mw);
        $finish;
    end

endmodule
