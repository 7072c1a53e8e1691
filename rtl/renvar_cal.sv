`timescale 1ns/1ps

module renvar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       det_rst,
    output logic       cmp_clk,
    output logic       ref_sel,
    output logic       done,
    output logic       cal_err
);

    localparam logic [3:0] WAIT_LAST     = 4'd9;   // 10 cycles from 0
    localparam logic [3:0] PRESENCE_CODE = 4'd7;
    localparam logic [3:0] FIRST_TRIAL   = 4'd7;   // (0 | 8) - 1
    localparam logic [3:0] SAFE_CODE     = 4'd15;

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        PRESENCE,
        SEARCH,
        VERIFY
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [1:0] bit_index;
    logic [3:0] result;
    logic       retried;
    logic       start_last;
    logic       start_pending;

    logic       start_edge;
    logic [3:0] kept;
    logic [3:0] lower_bit;

    assign start_edge = start & ~start_last;

    // result after the current search decision, and the next bit down
    assign kept      = cmp ? (result | (4'd1 << bit_index)) : result;
    assign lower_bit = 4'd1 << (bit_index - 2'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            bit_index     <= '0;
            result        <= '0;
            retried       <= 1'b0;
            start_last    <= 1'b0;
            start_pending <= 1'b0;
            code          <= SAFE_CODE;
            det_rst       <= 1'b0;
            cmp_clk       <= 1'b0;
            ref_sel       <= 1'b0;
            done          <= 1'b0;
            cal_err       <= 1'b0;
        end else begin
            start_last <= start;

            if (pd) begin
                // a start in power-down waits for pd to fall
                if (start_edge)
                    start_pending <= 1'b1;

                if (state != IDLE) begin
                    state   <= IDLE;
                    code    <= SAFE_CODE;
                    det_rst <= 1'b0;
                    cmp_clk <= 1'b0;
                    ref_sel <= 1'b0;
                    done    <= 1'b0;
                    cal_err <= 1'b0;
                end
            end else if (start_edge || start_pending) begin
                start_pending <= 1'b0;
                state         <= WAIT;
                count         <= '0;
                result        <= '0;
                retried       <= 1'b0;
                code          <= SAFE_CODE;
                det_rst       <= 1'b0;
                cmp_clk       <= 1'b0;
                ref_sel       <= 1'b0;
                done          <= 1'b0;
                cal_err       <= 1'b0;
            end else begin
                case (state)
                    WAIT: begin
                        count <= count + 4'd1;
                        if (count == WAIT_LAST) begin
                            state   <= PRESENCE;
                            count   <= '0;
                            code    <= PRESENCE_CODE;
                            det_rst <= 1'b1;
                            ref_sel <= 1'b1;
                        end
                    end

                    PRESENCE, SEARCH, VERIFY: begin
                        count <= count + 4'd1;
                        if (count == 4'd0)
                            det_rst <= 1'b0;
                        if (count == 4'd1)
                            cmp_clk <= 1'b1;

                        if (count == 4'd2) begin
                            count   <= '0;
                            cmp_clk <= 1'b0;
                            det_rst <= 1'b1;
                            ref_sel <= 1'b0;

                            case (state)
                                PRESENCE: begin
                                    if (cmp) begin
                                        state     <= SEARCH;
                                        bit_index <= 2'd3;
                                        code      <= FIRST_TRIAL;
                                    end else begin
                                        state   <= IDLE;
                                        code    <= SAFE_CODE;
                                        det_rst <= 1'b0;
                                        cal_err <= 1'b1;
                                    end
                                end

                                SEARCH: begin
                                    result <= kept;
                                    if (bit_index == 2'd0) begin
                                        state <= VERIFY;
                                        code  <= kept;
                                    end else begin
                                        bit_index <= bit_index - 2'd1;
                                        code      <= (kept | lower_bit) - 4'd1;
                                    end
                                end

                                default: begin
                                    // one retry at the next code, so a peak just under the reference at n
                                    // can't fail calibration through a single noisy decision
                                    if (!cmp) begin
                                        state   <= IDLE;
                                        det_rst <= 1'b0;
                                        done    <= 1'b1;
                                    end else if (!retried && result != SAFE_CODE) begin
                                        result  <= result + 4'd1;
                                        retried <= 1'b1;
                                        code    <= result + 4'd1;
                                    end else begin
                                        state   <= IDLE;
                                        code    <= SAFE_CODE;
                                        det_rst <= 1'b0;
                                        cal_err <= 1'b1;
                                    end
                                end
                            endcase
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
