# Renvar

Renvar is a 2.4 GHz transmit power amplifier for IHP SG13G2, for a wireless sensor chip. It delivers at least 8 dBm into 50 ohm from the chip's 1.2 V rail (1.08 to 1.32 V, -40 to 85 C). A common-source sg13_hv switch drives a lossy feed inductor, a shunt capacitance and an L-section that brings the 50 ohm load down to about 42 ohm at the drain. The shunt capacitance is several times the Class E value, so the stage runs between Class E and Class C with its drain peak near 2.2 VDD. The values come from a loss-aware model of the stage (switch on resistance, feed and matching inductors of Q 10, the bank's switch loss) in `model/`, fitted to the transistors.

At start-up a calibration in SystemVerilog trims a 4-bit shunt bank against a peak detector. The detector reads the absolute drain peak through a compensated capacitive divider, holds it on a source follower, and compares it with a 2.2 VDD reference from an rppd ladder. A binary search keeps the smallest code whose peak does not exceed the reference.

## Block diagram

```
 vdd_pa -- Lf (Q 10) --+
                       drain -- Cs -- Ls (Q 10) --+-- rf_out -- 50 ohm
                         |                        Cp
 rf_in - drv_pre - drv_last - Cc - gate - pa_switch
 pd - dig_if ---+            gate_bias -+   +- pa_bank <-- b[3:0] (dig_if)
                                            +- Ctop||Rtop / Cbot||Rbot - tap - det_peak - peak -+
                    ladder (rppd, pd header) - vref, vref_low - sel - replica follower - ref --- cmp_latch - cmp_out
                    bias -> det_peak, gate_bias                                     cmp_clk -+
 renvar_cal: clk, rst_n, start, pd, cmp_out -> code[3:0], det_rst, cmp_clk, ref_sel, done, cal_err
```

## Results

All figures are from the schematic with estimated wire loads, from one `signoff run signoff/renvar.toml` of this revision (top bench: whole circuit with renvar_cal co-simulated, after calibration). Nothing is drawn or extracted yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Calibrated code (done, no cal_err) | 2 | 0 | 1 | 13 | |
| Output power (dBm) | 9.12 | 6.27 | 7.76 | 10.91 | at least 8 |
| PAE (%) | 22.9 | 17.7 | 22.8 | 27.6 | at least 20 |
| Drain efficiency (%) | 35.4 | 28.6 | 35.3 | 43.8 | stretch 40 at tt |
| Supply power (mW) | 35.4 | 23.7 | 26.0 | 44.5 | at most 50 at tt |
| Peak drain voltage over the run (V) | 2.72 | 2.19 | 2.43 | 3.06 | at most 3.3 |
| Detector trip error (LSB of 0.04 VDD), det bench | -0.01 | -0.03 | -0.23 | +0.27 | plan: 0.5 |
| Switch saturation over peak current, core bench | 1.63 | 1.43 | 1.57 | 1.88 | plan: 1.5 |

Peak drain voltage over 16 mismatch samples at tt: 2.75 V at most. Power-down current at 1.32 V and 85 C (pdown bench): 0.23 uA at tt, 0.15 uA at ss, 0.55 uA at ff (limit 5). The top bench took 4 min 47 s of CPU on one thread at tt (`signoff sim`, user time). Output power at ss_hot and ss_cold, PAE at ss_hot and the switch's current margin at ss_hot are unmet and listed in signoff/pending with the model, logic bench, flow and layout that are not built yet.

## Ports of `renvar`

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 2.4 GHz clock, 0 to VDD |
| rf_out | output | to the 50 ohm load, DC blocked by Cs |
| vdd_pa, vdd_drv, vdd_aux | supply | feed inductor, driver chain, everything else (one rail on chip) |
| vss | ground | |
| pd | input | power-down, active high |
| code[3:0] | input | bank code, 0 is the least capacitance |
| det_rst | input | clears the peak hold while high |
| ref_sel | input | selects vref_low, the presence level |
| cmp_clk | input | comparator strobe, decision on the rising edge |
| cmp_out | output | high when the held peak exceeds the reference |

## Running it

The kit (ihp-sg13g2 under `$PDK_ROOT`, default /opt/pdk), xschem, ngspice 45 with XSPICE, Icarus Verilog and the sign-off command `signoff` must be on the machine. `signoff` is the project's sign-off tool; only a run whose last line is `SIGNOFF PASS` is signed off.

```
make top     # builds the netlists and the logic, runs the whole circuit at typical and prints its figures
make test    # builds everything and runs the tests
```

Both install the pinned Python packages of requirements.txt first. `bash .ci/run` is what CI runs: the tests, then `signoff run` on every configuration in signoff/, then the open list `signoff/pending`. `make sizing` prints the sizing script's first cut, and `make model-check` sets the model's figures beside the core bench's at the committed values.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | pa_core, detector, outnet, ind_q10, renvar, and the co-simulation wrapper of renvar_cal |
| rtl/ | renvar_cal and its make fragment |
| model/ | loss-aware stage model and sizing script |
| bench/ | ngspice decks and the top bench's figure script |
| signoff/ | configuration, the copied locked limits and corners, pending |
| tests/ | unit tests, Icarus tests, planted faults |
| doc/ | design review, model notes, design failures |
