`timescale 1ns/1ps

module model_sweep;

    localparam real WAKE_NS = 300.0;
    localparam real HOLD_NS = 24.0;

    logic       rf_in = 0;
    logic       pd = 1;
    logic [3:0] code = 4'd0;
    logic       cmp_out;
    real        supply;
    real        rf_out;
    real        drain_peak;
    real        p_pa_mw;
    real        p_drv_mw;
    real        p_aux_mw;
    real        pout_mw;
    real        psupply_mw;
    string      path;

    renvar_model analog (
        .rf_in, .rf_out, .vdd_pa(supply), .vdd_drv(supply), .vdd_aux(supply), .pd, .code,
        .det_rst(1'b1), .ref_sel(1'b0), .cmp_clk(1'b0), .cmp_out, .drain_peak, .p_pa_mw, .p_drv_mw,
        .p_aux_mw, .pout_mw
    );

    always #(1.0 / 4.8) rf_in = ~rf_in;

    initial begin
        if (!$value$plusargs("params=%s", path) || !$value$plusargs("vdd=%f", supply))
            $fatal(1, "model_sweep: +params=FILE and +vdd=VOLTS are needed");
        analog.load(path);

        #10 pd = 0;
        #(WAKE_NS);
        for (int c = 0; c < 16; c++) begin
            code = c;
            #(HOLD_NS);
            psupply_mw = p_pa_mw + p_drv_mw + p_aux_mw;
            $display("sweep %0d %.6f %.6f %.6f %.6f", c, drain_peak, 10.0 * $log10(pout_mw),
                     100.0 * (pout_mw - analog.pin_mw) / psupply_mw, psupply_mw);
        end
        $finish;
    end

endmodule
