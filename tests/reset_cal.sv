`timescale 1ns/1ps

module reset_cal;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic pd = 1'b1;
    logic cmp = 1'b0;
    logic [3:0] code;
    logic det_rst, cmp_clk, ref_sel, done, cal_err;
    int unknown_bits = 0;

    renvar_cal dut (.clk, .rst_n, .start, .pd, .cmp, .code, .det_rst, .cmp_clk, .ref_sel,
                    .done, .cal_err);

    always #5 clk = ~clk;

    function automatic int count_unknown(input logic [8:0] value);
        int count = 0;
        for (int i = 0; i < 9; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // the clock runs through reset, then every output bit is sampled for 20 cycles
    initial begin
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            unknown_bits += count_unknown({code, det_rst, cmp_clk, ref_sel, done, cal_err});
        end
        $display("unknown_outputs = %0d", unknown_bits);
        if (code !== 4'd15 || done !== 1'b0 || cal_err !== 1'b0)
            $display("reset state wrong: code %b done %b cal_err %b", code, done, cal_err);
        $finish;
    end
endmodule
