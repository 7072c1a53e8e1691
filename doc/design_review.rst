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
     - det bench, trip error in LSB of the bank's measured step: +0.19, +0.34, -0.23 and
       +0.32 at tt, ss_hot, ss_cold and ff_cold. model bench (`.ci/run` on 8fb429a,
       extracted): cal_code 0 LSB at the four corners, and the swapped-divider fault
       fails it by 4 to 15 LSB.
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
       1.49 at ss_cold. The top bench was not rerun with this bias.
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
       with pd, code 4 in both, output power 9.452 and 9.455 dBm (schematic).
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
     - det bench within +-0.5 LSB at every corner (R2). The hold slope is 0.65 to 0.71
       against the 0.8 aimed at. At reltol 1e-4 (``make outside-reltol``) the calibrated
       code agrees at ss_hot, ss_cold and ff_cold and is one lower at tt (6 against 7).
     - open, detector_hold_slope, reltol_tt_code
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
       is +0.88 LSB at ff_hot_lv and +0.75 LSB at ss_hot_bcs (``make outside-crossings``).
     - open, crossing_ff_hot_lv_detector_trip, crossing_ss_hot_bcs_detector_trip
   * - R13
     - The crossing's spread over the corners was about 20 codes against 16.
     - The spread was measured with the final drive (``make crossing-sweep``) and the bank
       sized for it. A slow corner below code 0 calibrates to code 0 with done high.
     - Top bench: codes 4, 0, 2 and 11 at tt, ss_hot, ss_cold and ff_cold, with done high
       and cal_err low, and every transistor row met at ss_hot's code 0. Typical sits at
       code 4 (7 on the schematic, make outside-reltol) against the code 7 aimed at, because the extracted core
       adds about 120 fF at the drain. The bank's unit Q at ss_hot is 14.6 against 20
       (signoff/pa_bank.toml).
     - open, pa_bank:spec:bank_unit_q
   * - R14
     - The driver's power grows with the switch, which leaves PAE near 20 % at ss_hot
       once extracted.
     - The width was decided by runs of 850 um and 1000 um at ss_hot (``make
       switch-widths``, doc/model.rst), and the sizing script's driver power is fitted at
       each corner.
     - pae on the top bench at every corner with the extracted core: 24.3 % or more.
     - closed
   * - R15
     - The core bench read the stage before its gate had settled and took the switch's
       drive on the coupling spike.
     - The core bench holds its code for 170 ns and reads 150 to 170 ns, and takes the
       gate's plateau levels.
     - tests/test_core_figures.py checks the plateau measurement on known waves.
       switch_isat at code 7 is 1.39 at ss_hot against 1.5 (1.46 to 1.498 at the other
       corners), and 1.57 at the code that ss_hot calibrates to (schematic).
     - open, renvar:spec:switch_isat
   * - R16
     - The whole-circuit bench neared its CPU budget of 6 minutes.
     - Only the read time and two windows are written, reltol is 3e-3, and drawn devices
       are simulated with their fingers merged.
     - 5 min 30 s of CPU at tt with the extracted core (README).
     - closed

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
