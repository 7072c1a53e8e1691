Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it
at the worst corner. Each finding below is closed by the fix in its row, and the test or
run in its last column shows it, or the row says what is still open and where it is
listed.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the ladder's pd switch at its foot, pd lets the ladder and tap rise while the
       hold is cleared, so the peak follower conducts from vdd_aux into the clear switch
       (0.1 to 0.5 mA at ff, 1.32 V, 85 C).
     - serious
     - The ladder's pd switch is a header at its top, the followers' drains sit behind a
       pd header, and the divider's resistive leg opens in pd.
     - pdown bench, pd_current at every corner at 1.32 V and 85 C, with each supply pin's
       current printed. The planted fault tests/faults/ladder_header_short.patch shorts
       the ladder header and must fail pd_current.
   * - R2
     - An AC-coupled tap read the peak less the drain's average, and a fixed follower
       correction drifts with temperature, for 3 to 6 LSB of detector error.
     - serious
     - Compensated divider (k about 0.4) that reads the absolute drain voltage. The
       replica follower on the reference runs at five times the peak follower's
       discharge current, which balanced ss_hot against ss_cold best, and tracks the
       temperature part of the dynamic error. The rest, set by the drain's sharp peak,
       scales with VDD and is taken out by the ratiometric ladder (vref 0.808 VDD).
     - det bench, trip error in LSB at the four corners from a sweep of the drain peak.
       cal_code on the model is open (signoff/pending), and so is the recorded 16-sample
       detector run at ff_cold.
   * - R3
     - The thick-oxide switch has about 0.24 V of overdrive from a 1.08 V rail at
       ss_cold, so it saturates and loses zero-voltage switching.
     - serious
     - drv_last drives the gate through a coupling capacitor, and gate_bias sets the
       gate's DC level from a diode-connected hv replica, so the swing follows the
       threshold.
     - core bench: lowest drain voltage while on, peak switch current against the
       saturation current at the gate's high level. pout and pae on the top bench at
       every corner.
   * - R4
     - A series resonator alone leaves about 60 ohm at the drain and caps the output
       power near 8 dBm at ss_hot.
     - serious
     - L-section (series Ls, shunt Cp at rf_out) brings the drain load to about 42 ohm.
     - ``make model-check`` sets the sizing script's prediction beside the core bench at
       the committed values. pout on the top bench at ss_hot.
   * - R5
     - The tap and references had not settled by the first decision, 50 ns after pd.
     - serious
     - Compensated divider without a separate bias network, and a 10-cycle wait counted
       from the later of start and the fall of pd.
     - top bench, which releases pd and start together. The run at ss_cold against a
       later start is open (signoff/pending).
   * - R6
     - A dead detector or an idle PA gave code 0 with done high.
     - serious
     - Presence step against vref_low and verify step at the result, with cal_err and
       code 15 on a failure.
     - tests/run_cal_test.sh: comparator stuck low, stuck high and code 15 still over.
       The top bench prints no transmit figure unless done is high and cal_err low.
   * - R7
     - The driver chain's ungated lv stages leak 1 to 5 uA at ff and 85 C.
     - serious
     - One hv pmos header over the whole chain after the NOR, with cap_cmim decoupling
       on its rail.
     - pdown bench, vdd_drv current and the switch gate's highest level in power-down
       with rf_in running.
   * - R8
     - pd forced code 0 and released the driver and the bank on the same edge, so the PA
       ran several cycles near code 0 at wake-up.
     - serious
     - dig_if delays pd through an rppd and cap_cmim RC. The driver is held while pd or
       its delayed copy is high, and the bank is forced to 0 only while both are high.
     - digif bench (bank lead on release, driver stop lead on entry) and the top bench,
       whose drain peak covers a pd pulse after calibration.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The transistor rows could pass with the calibration failed, since code 15 is close
       to the right code at ff_cold and none of them read done or cal_err.
     - serious
     - The top bench prints its transmit figures only when done is high and cal_err low
       at the end of calibration, and always prints the code reached.
     - tests/test_top_figures.py: no transmit figure without a clean calibration.
   * - 2
     - Verify repeated the last search comparison, so noise on a marginal part could end
       in cal_err.
     - moderate
     - When verify reads high below code 15, the code is raised by one and verified once
       more. Only a second high reading fails.
     - tests/run_cal_test.sh: retry cases.
   * - 3
     - Sleep and wake at the stored code were never simulated, and a driver parked low
       with the clamp released first would overdrive the gate at wake-up.
     - serious
     - The last inverter is parked low and the clamp is held by drv_off until the driver
       starts, so the gate's DC level rises from vss after the start.
     - top bench: pd pulse after calibration and a wake at the stored code without
       start. vds_peak covers the whole run.
   * - 4
     - A fixed ladder share cannot follow the follower's dynamic error, which changes
       with temperature and supply.
     - serious
     - Replica follower at five times the peak follower's discharge current (ten times
       over-compensated with temperature), with the VDD-proportional share in the ladder,
       set on the stage's own drain shape. Trip error -0.23 to +0.27 LSB of 0.04 VDD over
       the four corners. Since the bank's real step is about 0.02 VDD, this is up to
       0.5 of its LSB, and cal_code on the model stays open.
     - det bench at the four corners, with a five-harmonic fixture of the stage's drain.
   * - 5
     - The presence step at code 15 rejected a slow part whose right code is 0 to 2.
     - moderate
     - The presence step runs at code 7.
     - tests/run_cal_test.sh: slow part at code 2.
