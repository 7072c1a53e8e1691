Design review
=============

The architecture was reviewed twice. Findings R1 to R8 were worked from the architecture
and the kit's models before any circuit was drawn, and R9 to R16 from the first cut's
simulations and its loss budget. Each row gives the failing case, the fix that is now in
the design and the test or run that shows it. A row is closed only where that run shows
it closed. An open row names its key in signoff/pending.

Unless a row says otherwise, the figures come from ``signoff sim signoff/renvar.toml BENCH
--corner CORNER``, with the switch, the bank and the last driver stage extracted.

Findings before the first cut
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 28 30 10

   * - Row
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - With the ladder's pd switch at its foot, pd lets the ladder and tap rise while the
       hold is cleared, so the peak follower conducts from vdd_aux into the clear switch
       (0.1 to 0.5 mA at ff, 1.32 V, 85 C).
     - The ladder's pd switch is a header at its top, the followers' drains sit behind a
       pd header, and the divider's resistive leg opens in pd.
     - pdown bench at 1.32 V and 85 C, each supply pin's current printed: pd_current 1.02
       to 1.44 uA over the four corners (limit 5). The planted fault
       tests/faults/ladder_header_short.patch shorts the ladder header and fails
       pd_current (8.88 uA).
     - closed
   * - R2
     - An AC-coupled tap read the peak less the drain's average, and a fixed follower
       correction drifts with temperature, for 3 to 6 LSB of detector error.
     - Compensated divider (k about 0.4) that reads the absolute drain voltage, with a
       replica follower on the reference.
     - det bench on the drawn core, trip error in LSB of the bank's measured step: +0.18,
       +0.17, -0.35 and +0.34 at tt, ss_hot, ss_cold and ff_cold (``make centring``).
       model bench (`.ci/run` on 8fb429a, extracted): cal_code 0 LSB at the four corners,
       and the swapped-divider fault fails it by 4 to 15 LSB.
     - closed
   * - R3
     - The thick-oxide switch has about 0.24 V of overdrive from a 1.08 V rail at
       ss_cold, so it saturates and loses zero-voltage switching.
     - drv_last drives the gate through Cc, and gate_bias sets the gate's DC level from an
       hv replica of the switch at a fixed current density. The replica's drain is fed
       by a saturated pmos and a pmos follower holds its gate one Vsg above the drain, so
       the level follows the threshold and not the rail.
     - Before: the replica was diode-connected, its lv pmos feed had 74 to 144 mV across
       it against a Vdsat of 160 to 215 mV, the density spanned 14 to 45 uA/um, the gate's
       high level was 0.747 V over Vth at ss_cold, its low level 73 mV above Vth at
       ff_hot_lv, and gate_bias drew 0.85 mW at tt (review of the extracted core). Now
       (``make bias-op``, doc/records/bias_op.csv): the feed's margin beyond Vdsat is
       0.27 to 0.78 V, 0.37 V at ss_cold and 1.08 V; the density is 15.1 to 20.8 uA/um
       over the four corners and 1.08 to 1.32 V; 0.41 mW at tt; the loop's rebound after
       a feed step is at most 19.6 %. Drive bench (``make gate-drive``,
       doc/records/gate_drive.csv): gate high 0.899, 0.864, 0.774 and 0.906 V over Vth
       at tt, ss_hot, ss_cold and ff_cold; gate low 106, 19, 119 and 212 mV under Vth,
       and 35 mV under it at ff_hot_lv; gate_settle 30, 66, 78 and 48 ns. Core bench at
       code 7: pout 10.24, 8.53 and 9.27 dBm, pae 24.6, 21.6 and 24.0 % at tt, ss_hot and
       ss_cold. The gate's level now falls with the threshold at tt and ff, so the
       switch's saturation ratio at tt drops from 1.46 to 1.42 and rises from 1.47 to
       1.49 at ss_cold. On the drawn core (drive bench, ``signoff sim signoff/renvar.toml
       drive``): gate high 0.891, 0.855, 0.764 and 0.897 V over Vth, gate low 97, 12, 112
       and 202 mV under it, and switch_isat at code 7 1.57, 1.53, 1.65 and 1.59 (core
       bench), with the top bench calibrating at every corner.
     - gate levels closed; the edges and switch_isat stay open in signoff/pending
   * - R4
     - A series resonator alone leaves about 60 ohm at the drain and caps the output
       power near 8 dBm at ss_hot.
     - L-section (series Ls, shunt Cp at rf_out) brings the drain load to about 42 ohm.
     - Top bench at ss_hot: pout 8.95 dBm at code 0 (limit 8). The model against the core
       bench is in doc/model.rst.
     - closed
   * - R5
     - The tap and references had not settled by the first decision, 50 ns after pd.
     - Compensated divider without a separate bias network, and a 10-cycle wait counted
       from the later of start and the fall of pd.
     - ``make outside-late``: top bench at ss_cold with start 1 us after pd against start
       with pd, code 4 in both, output power 9.452 and 9.455 dBm (schematic, revision
       f5b51bf). The gate's DC level settles within 5 mV in 30, 68, 79 and 48 ns at tt,
       ss_hot, ss_cold and ff_cold on the drawn core (row gate_settle, at most 100 ns).
     - closed
   * - R6
     - A dead detector or an idle PA gave code 0 with done high.
     - Presence step against vref_low and verify step at the result, with cal_err and
       code 15 on a failure.
     - tests/run_cal_test.sh: comparator stuck low, stuck high and code 15 still over.
       rtl/logic_bench.sv around the model: stuck low, stuck high, a dead PA and every
       code over, 28 cases with 0 failures (`.ci/run` on 8fb429a). The top bench prints
       no transmit figure unless done is high and cal_err low.
     - closed
   * - R7
     - The driver chain's ungated lv stages leak 1 to 5 uA at ff and 85 C.
     - One hv pmos header over the whole chain after the NOR, with cap_cmim decoupling
       on its rail.
     - pdown bench: vdd_drv 0.94 to 0.95 uA at every process, 1.32 V and 85 C, and the
       switch gate at most 0.11 mV with rf_in running.
     - closed
   * - R8
     - pd forced code 0 and released the driver and the bank on the same edge, so the PA
       ran several cycles near code 0 at wake-up.
     - dig_if delays pd through an rppd and cap_cmim RC. The driver is held while pd or
       its delayed copy is high, and the bank is forced to 0 only while both are high.
     - digif bench: the bank leads the driver by 6.2 ns at ff_cold (at least 5) and the
       driver stops 6.5 ns before the bank falls. The top bench's drain peak covers a pd
       pulse after calibration.
     - closed

The calibration logic's own cases from the same review (done and cal_err read before any
transmit figure, a retried verify, sleep and wake at the stored code, the presence step)
are covered by tests/test_top_figures.py, tests/run_cal_test.sh and the top bench's sleep
and wake.

Findings from the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 28 30 10

   * - Row
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R9
     - The hv nmos card adds RGO = 35 ohm to every instance, so one 700 um switch kept
       conducting about 80 ps after its gate fell and lost 3.5 mW at tt.
     - Ten separate 100 um instances, drawn as separate devices with one gate strap
       each, with Cc and drv_last scaled.
     - bench/switch.sp: gate resistance 4.08 ohm on the schematic, 3.55 ohm extracted
       (doc/layout.rst). The core bench prints the switch's conduction after its gate
       falls (late_loss_mw). pout and pae on the top bench at every corner.
     - closed
   * - R10
     - The hold moved about 0.2 V per volt of drain, so the reading depended on the
       drain's harmonics and the calibration ended two codes low, while a five-harmonic
       fixture showed no error.
     - The det bench drives the detector from pa_core's real drain and output network at
       every code, and its LSB is the bank's measured step.
     - det bench within +-0.5 LSB at every corner (R2). The hold slope is 0.65 to 0.73
       against the 0.8 aimed at. The recheck at reltol 1e-4 is R23.
     - open, detector_hold_slope
   * - R11
     - A strobe at an arbitrary phase lands on the hold's sawtooth, 6.9 mV per RF period
       at 1 uA and 60 fF.
     - The discharge currents of the hold and the replica stop at the end of
       acquisition.
     - det bench, hold change over the strobe cycle: 0.004 to 0.056 LSB (at most 0.1).
     - closed
   * - R12
     - The follower's dynamic error drifts with temperature by 1 to 1.5 LSB between
       ss_cold and ss_hot.
     - The replica runs at five times the hold follower's current density. Ten times
       overcorrected with temperature (doc/failures.rst).
     - det bench at the four corners (R2). At the crossings with fast passives the trip
       is +0.755 LSB at ff_hot_lv and +0.488 LSB at ss_hot_bcs (``make outside-crossings``
       on the drawn core).
     - open, crossing_ff_hot_lv_detector_trip
   * - R13
     - The crossing's spread over the corners was about 20 codes against 16.
     - The spread was measured with the final drive (``make crossing-sweep``) and the bank
       sized for it. A slow corner below code 0 calibrates to code 0 with done high.
     - Top bench on the drawn core: codes 7, 2, 6 and 12 at tt, ss_hot, ss_cold and
       ff_cold, with done high and cal_err low; det bench crossings 5.79, 1.49, 4.84 and
       11.11 (R22). The bank's unit Q at ss_hot is 8.81 against 20 (signoff/pa_bank.toml).
     - open, pa_bank:spec:bank_unit_q
   * - R14
     - The driver's power grows with the switch, which leaves PAE near 20 % at ss_hot
       once extracted.
     - The width was decided by runs of 850 um and 1000 um at ss_hot (``make
       switch-widths``, doc/model.rst), and the sizing script's driver power is fitted at
       each corner.
     - pae on the top bench at every corner on the drawn core: 24.9, 23.5, 24.6 and
       25.0 % at tt, ss_hot, ss_cold and ff_cold (limit 20; the 24 % budget misses at
       ss_hot, signoff/pending).
     - closed
   * - R15
     - The core bench read the stage before its gate had settled and took the switch's
       drive on the coupling spike.
     - The core bench holds its code for 170 ns and reads 150 to 170 ns, and takes the
       gate's plateau levels.
     - tests/test_core_figures.py checks the plateau measurement on known waves.
       switch_isat at code 7 on the drawn core with the threshold-tracking gate bias:
       1.57, 1.53, 1.65 and 1.59 at tt, ss_hot, ss_cold and ff_cold (core bench).
     - closed
   * - R16
     - The whole-circuit bench neared its CPU budget of 6 minutes.
     - Only the read time and two windows are written, reltol is 3e-3, and drawn devices
       are simulated with their fingers merged.
     - 5 min 30 s of CPU at tt with the leaves extracted; on the drawn core 379 s at tt
       and 464 s at ff_cold with seven other runs on the machine (doc/failures.rst). The
       whole ``.ci/run`` took 31.9 to 34.0 min on clean clones, against 30.
     - open, top_cpu_time, ci_time

Findings on the extracted core, the model and the logic
-------------------------------------------------------

R17 to R30 come from the review of the extracted core, read as netlists, layout scripts
and waveforms. Unless a row says otherwise, its figures come from pa_core drawn as one
cell and extracted, on commits 4cab2d5 to 547bed7, whose circuit is the same (Lf 3.0 nH).
R24 to R26 and R28 to R30 are left for the next steps, each under its key in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 28 30 10

   * - Row
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R17
     - The lv pmos feeding the hv replica sat in triode (74 to 144 mV against a Vdsat of
       160 to 215 mV), the replica's density spanned 14 to 45 uA/um, and gate_bias drew
       0.85 mW at tt.
     - The replica's drain is fed by a saturated pmos and a pmos follower holds vgb one
       Vsg above it; the reference is the difference of two rppd-fed diodes (R3).
     - ``make bias-op`` (doc/records/bias_op.csv, schematic): feed margin beyond Vdsat
       0.27 to 0.78 V, 0.37 V at ss_cold and 1.08 V; density 15.1 to 20.8 uA/um over
       the four corners and 1.08 to 1.32 V; 0.41 mW at tt; loop rebound at most 19.6 %.
       Drive bench on the drawn core: gate low 97, 12, 112 and 202 mV under Vth at tt,
       ss_hot, ss_cold and ff_cold, 27 mV under it at ff_hot_lv and 22 mV over it at
       ss_hot_bcs (``make outside-crossings``). Rows gate_bias_feed, gate_bias_density,
       gate_bias_power, gate_bias_loop and gate_low.
     - closed; the gate's low level at ss_hot_bcs open, crossing_ss_hot_bcs_gate_low
   * - R18
     - Fingers contacted at one end and a metal3 gate bus fed from one end gave Re(Zin)
       of 5.8 ohm at tt with both included, against 5 ohm.
     - Every finger contacted at both ends, buses of metal3 and metal4 above and below the
       row joined over every ring, fed from a pad at the middle.
     - ``signoff run signoff/pa_switch.toml`` with the bus's computed 0.28 ohm in the
       bench: 3.19, 3.18, 3.16 and 3.21 ohm extracted, 4.36 and 4.42 ohm at tt and ss_hot
       on the schematic (doc/layout.rst).
     - closed
   * - R19
     - Metal2 drain and source straps fed from one end carried 3.2 and 3.6 times their
       rating at ff_cold and cost 0.5 dB at ss_hot.
     - TopMetal1 straps over Metal5 along the whole row, fed from the centre, a via
       stack at every instance.
     - doc/layout.rst: 74 mohm together (104 with the finger via1), 3.2 mA/um rms in the
       narrower strap at ff_cold against about 15. ``make core-ladder`` at ss_hot, code 7,
       with every strap, bus, route and the bank's return as ladders: 0.046 dB and 0.18
       points of PAE from the shorted run (doc/records/core_ladder.txt).
     - closed
   * - R20
     - A Metal2 return tapped at one end cut the bank's unit Q at ss_hot from 14.7 to 9.7.
     - Every unit tapped by a via stack onto a TopMetal1 return, one dummy unit at each
       end, bit lines below the switch-node tracks.
     - ``signoff run signoff/pa_bank.toml`` with the return's computed resistance: unit Q
       17.2, 8.81, 11.9 and 32.8; 9.09 at ss_hot without the computed metal, so the
       return costs 3 % and the loss is in the 128 um switches that the centring chose.
     - open, pa_bank:spec:bank_unit_q
   * - R21
     - pa_core joined its three leaves by ideal wires.
     - layout/pa_core.tcl places the built leaves and draws the gate, drain and vss
       routes; signoff/pa_core.toml; renvar.toml simulates build/merged/pa_core.spice.
     - ``signoff run signoff/pa_core.toml``: DRC and LVS pass. The missing-via fault
       (tests/faults/switch_source_via.patch) fails pa_switch's LVS. Every bench of
       signoff/renvar.toml runs the extracted pa_core. The row core_gate_edge misses at
       ss_hot (58.1 ps) and ss_cold (56.9 ps), as drv_last's own row does.
     - closed; core_gate_edge open, pa_core:spec:core_gate_edge
   * - R22
     - ss_hot's crossing lay 1.6 to 1.8 codes below code 0, its trip error was a line
       continued past the data, and cal_code scored a clipped crossing.
     - 128 um bank switches, dummy units and a 3.0 nH feed, set on the extracted core.
       det_figures.py fails where the crossing is not between two measured codes. The
       model bench's code error comes from the fractional crossing, stops the bench when
       no two codes straddle it, and scores a calibration that ends with done low or
       cal_err high at the code farthest from the crossing, so that cal_code fails.
     - ``make centring`` (model/records/bank_centring_det.csv): detector crossing 5.79,
       1.49, 4.84 and 11.11 at tt, ss_hot, ss_cold and ff_cold, trip error +0.18, +0.17,
       -0.35 and +0.34 LSB, each between two measured codes. tests/test_det_figures.py (a trip below code 0 or
       above code 15 fails) and tests/test_model_bench.py.
     - closed
   * - R23
     - Decisions 1.6 to 3.4 mV from the reference at reltol 3e-3.
     - The top bench rerun at reltol 1e-4 at every corner.
     - ``make outside-reltol`` on the drawn core (doc/outside_runs.rst): codes 7, 2, 6 and
       12 at 3e-3 and 7, 3, 6 and 12 at 1e-4, done high and cal_err low in all eight runs.
       ss_hot's code rests on a decision within the simulator's error. At tt, ss_cold and
       (at 1e-4) ss_hot the calibration ends one code above the det bench's first code over
       the crossing (doc/failures.rst).
     - rechecked; open, reltol_ss_hot_code, cal_code_above_det
   * - R24
     - The sizing script's fit predates the larger divider and the drawn core.
     - For the next step.
     - model/sizing.py refitted on the extracted design.
     - open, review_sizing_script
   * - R25
     - The model's drain peak scales with the supply from one point per code, 2 LSB off
       at tt and 1.32 V.
     - For the next step.
     - Model against transistors at 1.08 and 1.32 V at tt as an own row.
     - open, review_model_supply_scaling
   * - R26
     - The reset test reads unknown outputs as 0 and run_reset.sh exits 0 whatever it
       counts.
     - For the next step.
     - A planted patch without the state's reset fails logic_reset.
     - open, review_reset_test
   * - R27
     - gate_settle had no row, and the missed budgets stood in no list.
     - A gate_settle row, and budget_pout, budget_pae, budget_drain_efficiency,
       budget_supply_power, budget_vds_peak and budget_pd_current in
       signoff/renvar.toml.
     - ``make gate-drive``: gate_settle 30, 66, 78 and 48 ns at tt, ss_hot, ss_cold and
       ff_cold (limit 100). Top bench with pa_core extracted: PAE 23.47 % at ss_hot
       (budget 24), drain efficiency 48.6 % and supply 43.5 mW at tt (50 % and 42 mW),
       drain peak over the run 3.086 V at ff_cold (3.0; 2.895 V at the calibrated code),
       each in signoff/pending with its figure and the three attempts of ``make
       budget-attempts`` (feed 2.7 and 3.3 nH, a lighter predriver).
     - closed; the budgets missed stay in signoff/pending
   * - R28
     - The routed renvar_cal has no LVS, and the logic bench reads committed parameters.
     - For the next step.
     - The flow bench's LVS figure.
     - open, review_logic_lvs
   * - R29
     - The figure scripts hold 2.4 GHz fixed.
     - For the next step.
     - A recorded top bench run at 2.4835 GHz at every corner.
     - open, review_band_frequency
   * - R30
     - The bank has little room for a load other than 50 ohm.
     - ff_cold now calibrates to code 12 on 50 ohm, which leaves three codes
       above it.
     - The top bench at VSWR 3:1 at eight phases, for the next step.
     - open, review_load_pull


Repairs after the review of the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Repair
   * - doc/model.rst claimed a fit within 0.4 dB, while the fit script showed 0.68 dB on
       runs whose results were typed into it.
     - The crossing sweep is ``make crossing-sweep``, recorded in model/records, and
       ``make stage-fit`` fits to that record. The fit is within 0.08 dB and 0.031 V over
       its 64 runs, as doc/model.rst now states.
   * - The [library] reason in signoff/renvar.toml said the cells hold no logic.
     - It now says that the cells work only together at 2.4 GHz and with analog levels,
       and that the logic in dig_if, drv_pre and cmp_latch is exercised by the top bench.
   * - R3 and R4 were marked closed while their rows missed.
     - Every row above is closed only by its run, and an open row names its pending key.
   * - .ci/run skipped signoff/wip_* and checked for too few tools.
     - The pattern is gone, and it checks for python3, make, patch, xschem, Magic,
       ngspice, Icarus Verilog and signoff.
   * - bench/top_figures.py accepted a read time outside the run.
     - It fails there. tests/test_top_figures.py has known answers for pout_wake_dbm and
       the per-supply powers, and tests/test_det_figures.py and tests/test_core_figures.py
       for the trip point and the saturation current. The docstring of average() says
       what it computes.
   * - renvar_cal's power and the design's references were not stated.
     - The README says why renvar_cal is not counted, that gate_bias holds the design's
       one feedback loop and its one self-biased block, and what bias and gate_bias follow.
   * - Figures and rows spoke of a plan's budgets.
     - They speak of the project's budgets.
   * - cmp_out drove no load in the top bench.
     - It drives an lv inverter, the logic input it feeds.
