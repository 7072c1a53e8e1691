# Renvar

Renvar is a 2.4 GHz transmit power amplifier for IHP SG13G2, for a wireless sensor chip. It delivers at least 8 dBm into 50 ohm from the chip's 1.2 V rail (1.08 to 1.32 V, -40 to 85 C). A common-source sg13_hv switch drives a lossy feed inductor, a shunt capacitance and an L-section that brings the 50 ohm load down to about 42 ohm at the drain. The switch is ten separate 100 um devices, driven through a coupling capacitor whose DC level gate_bias sets. The shunt capacitance is several times the Class E value, so the stage runs between Class E and Class C with its drain peak near 2.2 VDD. The values come from a loss-aware model of the stage (switch on resistance, feed and matching inductors of Q 10, the bank's switch loss) in `model/`, fitted to the transistors.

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

The datasheet, doc/datasheet.rst, gives these figures with their minimum, typical and maximum over the corners, the pins, the calibration sequence and the curves.

The table gives the whole circuit with renvar_cal co-simulated, after calibration, with the switch, the bank and the last driver stage extracted from their layouts and every other block from its schematic. Each figure comes from `signoff sim signoff/renvar.toml BENCH --corner CORNER --samples 0` on this revision (top, pdown, digif, drive, core and det benches), and `.ci/run` reruns them all.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Calibrated code (done high, cal_err low) | 4 | 0 | 2 | 11 | |
| Output power (dBm) | 10.55 | 8.95 | 9.48 | 11.66 | at least 8 |
| PAE (%) | 25.3 | 24.3 | 26.2 | 24.3 | at least 20 |
| Drain efficiency (%) | 48.2 | 47.3 | 49.3 | 45.1 | at least 40 at tt |
| Supply power (mW) | 44.4 | 31.9 | 33.6 | 59.8 | at most 50 at tt |
| Driver chain power (mW) | 19.9 | 14.9 | 15.1 | 25.6 | |
| Drain peak over the run (V) | 2.68 | 2.33 | 2.40 | 3.02 | at most 3.3 |
| Power-down current at 1.32 V and 85 C (uA) | 1.12 | 1.02 | 1.02 | 1.44 | at most 5 |
| Detector trip error (LSB of the bank's measured step), det bench | +0.19 | +0.34 | -0.23 | +0.32 | within 0.5, own row |
| Crossing of 2.2 VDD (code), det bench | 3.6 | below 0 | 1.5 | 10.0 | |
| Switch saturation over peak current at code 7, core bench | 1.46 | 1.39 | 1.47 | 1.498 | at least 1.5, own row |
| Gate rise and fall (ps), drive bench | 36 and 33 | 51 and 48 | 48 and 46 | 25 and 24 | at most 40, own row |
| Gate high level over Vth (V), drive bench | 0.99 | 0.85 | 0.747 | 1.06 | at least 0.75, own row |
| Bank at its code ahead of the driver at wake (ns), digif bench | 7.4 | 8.5 | 9.5 | 6.2 | at least 5, own row |
| Bank unit Q at 2.4 GHz, signoff/pa_bank.toml | 29.5 | 14.6 | 19.9 | 59.1 | at least 20, own row |
| Calibrated code less the model's crossing (LSB), model bench | 0 | 0 | 0 | 0 | within 1 |
| Model output power less the transistors' (dB), model bench | -0.019 | -0.0005 | -0.002 | -0.007 | within 1 |

The model bench figures come from `make model-params` (doc/model.rst, extracted). The logic bench around renvar_cal and the model passes 28 of 28 cases with no unknown output after reset, and the stock OpenROAD flow routes renvar_cal with no violation, with 0.12 ns of hold slack and 4.58 ns of setup slack at 100 MHz over the slow and fast corners with a 5 % derate (doc/logic.rst, `make flow`).

The extracted core adds about 120 fF at the drain (2.1 steps of 56 fF at tt), so the crossings lie two to three codes lower than on the schematic (det bench crossing at tt 3.6 against 5.8, top bench code 4 against 7 in `make outside-reltol`), and typical calibrates to code 4 rather than near code 7, with ff_cold at code 11. ss_hot's crossing lies at code 0.1 on the schematic and 1.8 steps below code 0 with the core extracted, so it calibrates to code 0 with done high and meets every locked row there. Output power at ss_hot is 0.05 dB short of the 9 dBm budget, the typical supply power is 2.4 mW over its 42 mW budget, and the drain peak at ff_cold is 22 mV over its 3.0 V budget, while the limits hold. The drain peak over the run is set during the search, whose trial codes lie below the final one.

Over 16 mismatch samples at tt (`--samples 16`) the calibrated code is 4 or 5, the output power 10.48 to 10.58 dBm and the drain peak at most 2.70 V (vds_peak_mismatch, limit 3.3). The 16 samples at ff_cold of `make outside-mismatch-top` (schematic) all calibrate, to codes 12 to 15, with the drain peak at most 3.11 V. The runs outside CI and the rows that they miss at the crossings of the ranges are in doc/outside_runs.rst. With the leaves extracted one by one the top bench took 5 min 30 s of CPU on one thread at tt (`/usr/bin/time` around `signoff sim`, user time), and on the present revision 10 min 45 s with pa_core drawn and extracted as one cell, the same as with the leaves extracted one by one in a run beside it on a loaded machine, against its budget of 6 minutes (signoff/pending). The 17 runs of the mismatch set took 6 min 8 s each on average, on a machine whose eight cores were all busy. The unmet rows of the project's own budgets are listed with their attempts in signoff/pending.

The transmit window is read from 340 to 360 ns. The wake window, 20 to 40 ns after pd falls at the stored code, shows the stage before its gate's DC level has settled again (pout_wake 9.37 dBm at tt, 7.2 dBm at the slow corners), so it checks the code and the drain peak after a wake rather than the output power.

## Power accounting and references

Supply power, PAE and power-down current count vdd_pa, vdd_drv and vdd_aux, the supplies of the analog macro. renvar_cal is not counted. It is synthesised logic on the chip's digital rail, outside the macro, it is co-simulated as event-driven logic with no supply current, and after calibration it only holds its code.

bias sets about 10 uA at tt from vdd_aux through an rppd into a diode-connected lv nmos, so its current follows vdd_aux and the rppd's corner. It feeds the detector's followers only. gate_bias makes its own reference: two matched rppd legs from one header feed a long lv diode and an hv diode, and the difference of their currents (about 12 uA at tt) holds no first-order term of vdd_aux. A pmos mirror feeds six times that current into the drain of an sg13_hv_nmos replica of the switch, whose gate is vgb, and a pmos follower from that drain holds vgb one Vsg above it. The replica's drain therefore sits about 0.5 V under vgb, so the feeding pmos stays saturated even at ss_cold and 1.08 V, where vgb is 50 mV under vdd_aux, and the gate's DC level sits at the hv threshold plus the replica's overdrive at a density of 15 to 21 uA/um. This loop is the design's one feedback loop and its one self-biased block. Its damping is the gate_bias_loop row, and its start from power-down is the drive bench's gate_settle at every corner, helped by a wake boost that pulls vgb up until an rppd and cap_cmim delay after pd falls has run out. The ladder is ratiometric to vdd_aux, and the detector's divider reads the absolute drain voltage.

## Drawn core

pa_switch, pa_bank and drv_last are drawn by one Magic Tcl script each under `layout/`, and `layout/pa_core.tcl` places the three built cells and draws the routes between them. Each has its own configuration in `signoff/` (DRC and LVS in `signoff run`), and the whole-circuit benches simulate pa_core extracted. doc/layout.rst compares the extracted views with the schematics and gives the computed resistance of every strap and route.

| Block | Layout | Own row |
|---|---|---|
| pa_switch | ![pa_switch](doc/pa_switch.png) | gate resistance at most 5 ohm |
| pa_bank | ![pa_bank](doc/pa_bank.png) | unit Q at least 20 |
| drv_last | ![drv_last](doc/drv_last.png) | gate edge at most 40 ps |
| pa_core | ![pa_core](doc/pa_core.png) | gate edge at most 40 ps on the drawn core |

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

The kit (ihp-sg13g2 under `$PDK_ROOT`, default /opt/pdk), xschem, Magic, ngspice 45 with XSPICE, Icarus Verilog and the sign-off command `signoff` must be on the machine. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off.

```
make top     # builds the netlists, the logic and the layouts, and runs the whole circuit at typical
make test    # builds everything and runs the tests
```

Both install the pinned Python packages of requirements.txt first. `bash .ci/run` is what CI runs: the tests, then `signoff run` on every configuration in signoff/, then the open list `signoff/pending`. `make gds` draws the layouts and `make layout-plots` renders their pictures. The runs outside CI are make targets of bench/outside.mk and model/stage.mk, recorded in doc/outside_runs.rst and doc/model.rst.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells |
| spice/ | pa_core, detector, outnet, ind_q10, renvar, and the co-simulation wrapper of renvar_cal |
| rtl/ | renvar_cal, its logic bench around the model, and its make fragment |
| flow/ | OpenROAD configuration, constraints and script of renvar_cal (`make flow`) |
| layout/ | Magic scripts of the drawn blocks, the finger merge and the picture script |
| model/ | loss-aware stage model, sizing script, fit and the stage's recorded runs |
| bench/ | ngspice decks, their figure scripts and the runs outside CI |
| signoff/ | configurations, the copied locked limits and corners, pending |
| tests/ | unit tests, Icarus tests, planted faults |
| doc/ | design review, model notes, calibration logic, drawn core, runs outside CI, design failures |
