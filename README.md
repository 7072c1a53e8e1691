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

The table gives the whole circuit with renvar_cal co-simulated, after calibration, with pa_core (drv_last, the switch, the bank and the routes between them) drawn as one cell and extracted, and every other block from its schematic. Each figure comes from `signoff sim signoff/renvar.toml BENCH --corner CORNER --samples 0` on this revision (top, pdown, digif, drive, core and det benches), and `.ci/run` reruns them all.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Calibrated code (done high, cal_err low) | 7 | 2 | 6 | 12 | |
| Output power (dBm) | 10.40 | 8.98 | 9.46 | 11.57 | at least 8 |
| PAE (%) | 24.9 | 23.5 | 24.6 | 25.0 | at least 20 |
| Drain efficiency (%) | 48.6 | 45.3 | 45.7 | 47.7 | at least 40 at tt |
| Supply power (mW) | 43.5 | 33.3 | 35.6 | 57.0 | at most 50 at tt |
| Driver chain power (mW) | 20.4 | 15.6 | 16.0 | 25.8 | |
| Drain peak over the run (V) | 2.80 | 2.44 | 2.48 | 3.09 | at most 3.3 |
| Drain peak in the transmit window (V) | 2.62 | 2.37 | 2.33 | 2.90 | at most 3.0, own budget row |
| Driver rail's highest level over the run (V) | 1.199 | 1.092 | 1.070 | 1.324 | at most 1.386, own row |
| Power-down current at 1.32 V and 85 C (uA) | 1.15 | 1.03 | 1.03 | 1.50 | at most 5 |
| Detector trip error (LSB of the bank's measured step), det bench | +0.18 | +0.17 | -0.35 | +0.34 | within 0.5, own row |
| Crossing of 2.2 VDD (code), det bench | 5.79 | 1.49 | 4.84 | 11.11 | inside 1 to 14 |
| Switch saturation over peak current at code 7, core bench | 1.57 | 1.53 | 1.65 | 1.59 | at least 1.5, own row |
| Gate rise and fall (ps), drive bench | 38 and 34 | 57 and 51 | 55 and 49 | 24 and 24 | at most 40, own row |
| Gate high level over Vth (V), drive bench | 0.891 | 0.855 | 0.764 | 0.897 | at least 0.75, own row |
| Gate low level under Vth (mV), drive bench | 97 | 12 | 112 | 202 | at least 0, own row |
| Gate level settled after pd falls (ns), drive bench | 30 | 68 | 79 | 48 | at most 100, own row |
| Bank at its code ahead of the driver at wake (ns), digif bench | 8.97 | 10.50 | 11.06 | 7.40 | at least 5, own row |
| Bank unit Q at 2.4 GHz, signoff/pa_bank.toml | 17.2 | 8.81 | 11.9 | 32.8 | at least 20, own row |
| Calibrated code less the model's crossing (LSB), model bench | -0.07 | +0.46 | +0.48 | -0.36 | within 1 |
| Model output power less the transistors' (dB), model bench | -0.012 | -0.012 | +0.020 | -0.003 | within 1 |

The model bench figures come from `make model-params` (doc/model.rst, extracted). The logic bench around renvar_cal and the model passes 28 of 28 cases with no unknown output after reset, and the stock OpenROAD flow routes renvar_cal with no violation of the kit deck's rules other than its global density rules, which judge a whole die after its fill (15 markers on the 130 um block with no fill, listed under flow_density in signoff/pending), with 0.12 ns of hold slack and 4.58 ns of setup slack at 100 MHz over the slow and fast corners with a 5 % derate (doc/logic.rst, `make flow`).

The bank, the feed (3.0 nH) and the switch's straps were set on the drawn core (doc/layout.rst, `make centring`), so every corner's 2.2 VDD crossing lies between codes 1 and 14 on the det bench, typical calibrates to code 7, and ff_cold to code 12, which leaves three codes above it for a load that lowers the drain's resistance. The top bench ends one code above the det bench's crossing at tt and ss_cold, where the held peak at the code below lies within 0.21 LSB of the reference, and at reltol 1e-4 ss_hot also ends one code above it (code 3 against 2 at the deck's 3e-3), so one decision at ss_hot lies within the simulator's error (`make outside-reltol`, doc/outside_runs.rst; signoff/pending, reltol_ss_hot_code and cal_code_above_det). The error lies on the side of the lower drain peak. The drain peak over the run is set during the search, at a trial code below the final one: at ff_cold the presence step and the first search trial run at code 7 from 125 to 185 ns, where the drain reaches 3.09 V, against 2.90 V at the calibrated code 12. At tt the highest peak is at 215 ns, at ss_hot at 247 ns and at ss_cold at 217 ns, all during the search. PAE at ss_hot (23.5 % against 24), drain efficiency (48.6 % against 50) and supply power (43.5 mW against 42) at tt and the drain peak over the run at ff_cold (3.09 V against 3.0) miss the architecture's budgets while the limits hold; each stands in signoff/pending with its attempts (`make budget-attempts`).

Over 16 mismatch samples at tt (`--samples 16`, in `.ci/run`) every calibration ends with done high and cal_err low, at codes 5 to 8 (one at 5, seven at 6, seven at 7, one at 8), with the output power 10.32 to 10.50 dBm and the drain peak over the run at most 2.83 V (vds_peak_mismatch, limit 3.3). The 16 samples at ff_cold of `make outside-mismatch-top` all calibrate, to codes 10 to 13, with the drain peak over the run at most 3.11 V, and the det bench's 16 samples there (`make outside-mismatch-det`) spread the trip with a standard deviation of 14.3 mV at the drain, 8 of them more than 0.5 LSB above 2.2 VDD, on the side of the lower drain peak. The runs outside CI and the rows that they miss at the crossings of the ranges are in doc/outside_runs.rst. The top bench took 379 s of CPU at tt on one thread (278 to 464 s over the corners, `/usr/bin/time` around `signoff sim -j 1 --samples 0`, user time, with seven other single-thread runs on the machine's eight cores), against its budget of 6 minutes, and the whole `.ci/run` on a clean clone took 32 to 34 minutes on the machine's eight cores (34.0 min, green, on commit 280feca), against the 30 minutes that CI aims at (signoff/pending, top_cpu_time and ci_time). The unmet rows of the project's own budgets are listed with their attempts in signoff/pending.

The transmit window is read from 340 to 360 ns. The wake window, 20 to 40 ns after pd falls at the stored code, shows the stage before its gate's DC level has settled again (pout_wake 9.43 dBm at tt, 6.5 and 7.4 dBm at ss_hot and ss_cold), so it checks the code and the drain peak after a wake rather than the output power. While pd is high the driver rail is pulled to vss, so that no lv device of the driver sees more than the rail when pd rises again; the rail's highest level over the run, mode changes included, is printed by the top bench (vrail_max_v).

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
