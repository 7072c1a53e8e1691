Runs outside CI
===============

These runs check Renvar where CI does not reach: at the crossings of the specification's
ranges, over the whole code range of the bank, with a late calibration start, at a tighter
simulator tolerance and with mismatch at ff_cold. Each is a make target of
bench/outside.mk. A target runs ``signoff sim`` on a configuration in bench/outside/, or on
one that bench/outside/derive.py derives from signoff/renvar.toml into build/outside/, and
bench/outside/record.py then writes the run's table into its section below, between the
section's begin and end comments. The tables are generated and are not edited by hand.
The text around them is written after reading the runs.

A target writes its record first and then exits non-zero when a run failed or a row was
missed, so ``make -k outside`` runs them all. Every target uses at most two ngspice runs at a
time (``OUTSIDE_JOBS``, default 2), each on one thread, with the fixed seeds of
``signoff sim``. All figures so far are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Target
     - Runs
     - Configuration
   * - outside-crossings
     - core, drive, det, digif and pdown benches at the four crossings
     - bench/outside/crossings.toml
   * - outside-sweep
     - core bench at every code, ss_hot and ff_cold
     - bench/outside/sweep.toml
   * - outside-late
     - top bench at ss_cold with start at the fall of pd and 1 us after it
     - build/outside/late/late.toml
   * - outside-reltol
     - top bench at reltol 2e-3 and 1e-4, at the four corners
     - build/outside/reltol/reltol.toml
   * - outside-mismatch-det
     - det bench, 16 mismatch samples at ff_cold
     - bench/outside/mismatch.toml
   * - outside-mismatch-top
     - top bench, 16 mismatch samples at ff_cold
     - bench/outside/mismatch.toml

The derived configurations carry the library of signoff/renvar.toml and only their own
rows, so the rows that signoff/renvar.toml binds to typical are not judged at other corners
there.

Crossings of the ranges
-----------------------

Each block's shortest bench runs at four corners that pair the ends of the ranges
differently from the project's own corners. They are defined in
bench/outside/crossings_corners.toml, and bench/outside/crossings.toml includes
signoff/renvar.toml, so every row of the project on these benches is judged there.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - rppd and MIM
     - HBT
   * - ss_cold_hv
     - ss
     - 1.32
     - -40
     - wcs
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - bcs

The configuration adds a row on the drive bench's gate settling (100 ns, from the plan's
budget), and records the core bench's output power, PAE and drain peak as stretch rows,
because the core bench holds code 7 and is not calibrated. Note that pd_current carries its own supply and
temperature (1.32 V, 85 C), so the pdown bench sees only the process and passives of each
crossing. The digif bench holds rf_in low, since the sequencer's timing depends on its loads
and not on the clock.

.. crossings begin

Made by ``make outside-crossings`` on revision 55524c1, from the schematic.

.. csv-table::
   :header: "Row", "Limit", "Unit", "ss_cold_hv", "ff_hot_lv", "ss_hot_bcs", "ff_cold_wcs"

   "current from every supply of the IP in power-down, on transistors", "at most 5", "uA", "1.0113", "1.3363", "1.0196", "1.329"
   "switch saturation current at the gate's settled high level and 1 V drain over its peak current on the plateau, stage at code 7", "at least 1.5", "", "1.6901", "not measured", "1.544", "1.691"
   "10 to 90 % rise of the switch gate between its settled plateau levels, stage at code 7", "at most 40", "ps", "38.843", "43.814, missed", "59.33, missed", "28.663"
   "90 to 10 % fall of the switch gate between its settled plateau levels, stage at code 7", "at most 40", "ps", "32.89", "38.836", "53.083, missed", "26.11"
   "settled high level of the switch gate, the mean of the top quarter of its swing, above the switch's Vth (gate voltage at 100 nA/um and 0.1 V drain)", "at least 0.75", "V", "1.0008", "0.95232", "0.84953", "1.0358"
   "settled low level of the switch gate, the mean of the bottom quarter of its swing, below the switch's Vth", "at least 0", "V", "0.12523", "-0.074158, missed", "0.027122", "0.092354"
   "detector trip point less 2.2 VDD at the drain, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "LSB", "-0.26568", "0.17217", "-0.0030802", "-0.16793"
   "on the release of pd, the last bank gate at its code ahead of drv_off starting to fall, dig_if on its real loads", "at least 5", "ns", "10.902", "6.7499", "6.0308", "11.506"
   "on entry to power-down, drv_off fully high ahead of the first bank gate starting to fall", "at least 0", "ns", "11.371", "5.3033", "5.8461", "10.331"
   "gate DC level within 5 mV of its final value, period by period, after pd falls", "at most 100", "ns", "95.417", "71.667", "77.5", "85.417"
   "stage output power at the core bench's code, not calibrated", "at least 8", "dBm", "11.927, met (stretch)", "not measured (stretch)", "9.0926, met (stretch)", "12.134, met (stretch)"
   "stage PAE at the core bench's code, not calibrated", "at least 20", "%", "28.241, met (stretch)", "not measured (stretch)", "24.175, met (stretch)", "27.827, met (stretch)"
   "drain peak at the core bench's code, not calibrated", "at most 3.3", "V", "3.2025, met (stretch)", "not measured (stretch)", "2.4582, met (stretch)", "3.2816, met (stretch)"

.. crossings end

The run above misses three rows of the stage, and the core bench stops at one crossing:

- At ff_hot_lv the switch never turns off. Its threshold falls to 0.46 V while the gate
  bias holds vgb at 0.97 V, and the gate swings from 0.53 V to 1.41 V, so the low plateau
  sits 74 mV above Vth (gate_low missed). The core bench's figure script stops with "the
  gate does not cross Vth", so that crossing has no switch_isat, output power, PAE or drain
  peak. The gate rise (43.8 ps) misses too.
- At ss_hot_bcs the gate edges are 59.3 ps rising and 53.1 ps falling, against 40 ps.
- At ss_cold_hv the gate's DC level settles in 95.4 ns, close to its 100 ns budget, and
  the uncalibrated drain peak at code 7 reaches 3.20 V.

dig_if meets both rows at every crossing. Its tightest case is not ff_cold but the
crossings with fast passives, where the RC delay is shortest: the bank leads the driver by
6.03 ns at ss_hot_bcs on the release of pd, and the driver stops 5.30 ns before the first
bank gate falls at ff_hot_lv. The detector's trip error stays within 0.27 LSB, and the
power-down current within 1.34 uA.

Code sweep of the stage
-----------------------

The core bench runs at each code from 0 to 15 at ss_hot and ff_cold, with the drive, bank
and output network on transistors. The peak over VDD column locates the 2.2 VDD crossing
that calibration should find. The limits in bench/outside/sweep.toml are the
specification's, and the rows are stretch rows, because most codes of a sweep are not the
calibrated one.

.. sweep begin

``make outside-sweep`` on revision 55524c1 left no record: build/outside/sweep/spec/values.csv holds no value.

.. sweep end

Late start at ss_cold
---------------------

The top bench runs twice at ss_cold: once with start at the fall of pd, and once with
start and every later event 1 us after it (the deck's ``start_delay``, set by the derived
corner ss_cold_late). The second run's read time and windows are those of
signoff/renvar.toml moved by the same 1 us. The calibrated codes must be equal, which shows
that every node released by pd has settled within the 10-cycle wait.

Both runs use a copy of bench/top.sp whose ``numdgt`` is raised from 8 to 12. At 8 digits
the written time near 1.47 us resolves only 10 fs, while the simulator steps by less than
that at the clock's breakpoints, so the late run's wake window held two rows with the same
time and its figure script stopped.

.. late begin

Made by ``make outside-late`` on revision 63ba810, from the schematic.

.. csv-table::
   :header: "Corner", "prompt_code", "late_code", "Codes", "Done (both runs)", "cal_err (both runs)"

   "ss_cold and ss_cold_late", "13", "13", "equal", "1, 1", "0, 0"

.. late end

Both runs above end with done high, cal_err low and code 13, and their output power
(9.39 dBm) and drain peak (2.49 V) agree to within 0.001 dB and 1 mV, so the 10-cycle wait
is long enough at ss_cold.

Calibrated code at reltol 1e-4
------------------------------

The top deck runs at reltol 2e-3, where a comparator decision a few mV from its threshold
is not reliable. The target copies the deck with its reltol changed to 1e-4 and its
``numdgt`` raised to 12 (build/outside/reltol/top_fine.sp, each option checked to occur
exactly once), and runs both decks at the four corners.

.. reltol begin

Made by ``make outside-reltol`` on revision 38c4357, from the schematic.

.. csv-table::
   :header: "Corner", "coarse_code", "fine_code", "Codes", "Done (both runs)", "cal_err (both runs)"

   "tt", "15", "15", "equal", "0, 0", "1, 1"
   "ss_hot", "7", "7", "equal", "1, 1", "0, 0"
   "ss_cold", "13", "13", "equal", "1, 1", "0, 0"
   "ff_cold", "15", "15", "equal", "0, 0", "1, 1"

.. reltol end

The two tolerances give the same outcome at every corner. At ss_hot and ss_cold the
calibration finishes with codes 7 and 13. At tt and ff_cold it fails at both tolerances,
with cal_err high, done low and code 15, so the whole circuit on this revision transmits
no calibrated figure at those corners. The failure is therefore not a decision near the
comparator's threshold, and it is listed under open cases below.

Mismatch at ff_cold
-------------------

The locked mismatch row runs at typical, while ff_cold has the highest drain peak. The det
bench and the top bench therefore run 16 mismatch samples each at ff_cold. The detector's
budget is a systematic error of 0.5 LSB and a 3-sigma spread of 0.06 V at the drain, which
the row trip_spread holds as a standard deviation of at most 0.02 V. A sample's own trip
error beyond 0.5 LSB is recorded and gates nothing.

.. mismatch-det begin

Made by ``make outside-mismatch-det`` on revision edb941c, from the schematic.

.. csv-table::
   :header: "Sample", "trip_sample"

   "1", "0.7344"
   "2", "0.2968"
   "3", "-0.2976"
   "4", "0.3279"
   "5", "0.3599"
   "6", "0.1719"
   "7", "0.3279"
   "8", "-0.1695"
   "9", "-0.141"
   "10", "-0.07873"
   "11", "0.3278"
   "12", "0.4233"
   "13", "0.1414"
   "14", "0.5772"
   "15", "-0.2977"
   "16", "0.3276"

.. csv-table::
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"

   "detector trip point less 2.2 VDD at the drain, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "0.26488", "LSB", "ff_cold", "0.26488", "0.26488", "met on the schematic"
   "detector trip point at the drain, standard deviation over the samples, a third of the 3-sigma budget of 0.06 V", "at most 0.02", "0.016167", "V", "ff_cold, sigma of 16 samples", "0.016167", "0.016167", "met on the schematic"
   "detector trip error of each sample, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "0.73439", "LSB", "ff_cold sample 1", "-0.29773", "0.73439", "missed on the schematic (stretch)"

.. mismatch-det end

The trip point's standard deviation over the 16 samples is 16.2 mV at the drain (3 sigma
48.5 mV, within 0.06 V). The samples' trip errors lie from -0.30 to +0.73 LSB about a
nominal +0.26 LSB, and samples 1 and 14 lie beyond 0.5 LSB. Note that the det bench of this
revision drives the detector from a fixture of five harmonics, not from the stage's drain.

.. mismatch-top begin
.. mismatch-top end
