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
missed, so ``make -k outside`` runs them all. outside-late and outside-reltol compare their
codes without judging them, so they exit zero when the codes differ. Every target uses at
most two ngspice runs at a time by default (``OUTSIDE_JOBS``), each on one thread, with the
fixed seeds of ``signoff sim``. Each record names its revision and what its runs
simulated, read from each run's cells.spice. outside-crossings, outside-reltol and the two
mismatch targets were rerun with pa_core drawn and extracted (the design of commit 4cab2d5,
feed 3.0 nH); outside-sweep and outside-late were not rerun on it, and their records and the
text under them are of revision f5b51bf on the schematic.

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
     - top bench at reltol 3e-3 and 1e-4, at the four corners
     - build/outside/reltol/reltol.toml
   * - outside-mismatch-det
     - det bench, 16 mismatch samples at ff_cold
     - bench/outside/mismatch.toml
   * - outside-mismatch-top
     - top bench, 16 mismatch samples at ff_cold
     - bench/outside/mismatch.toml

The derived configurations carry the library of signoff/renvar.toml and only their own
rows. The configurations in bench/outside/ include signoff/renvar.toml, and ``signoff sim``
judges each of its rows at the corner that the target names, even a row that the
specification bounds at typical alone. Such a row gates nothing there, and the text below
says so where it reads as missed.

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

The configuration adds a row on the drive bench's gate settling (100 ns, from the project's
settling budget), and records the core bench's output power, PAE and drain peak as stretch rows,
because the core bench holds code 7 and is not calibrated. Note that pd_current carries its own supply and
temperature (1.32 V, 85 C), so the pdown bench sees only the process and passives of each
crossing. The digif bench holds rf_in low, since the sequencer's timing depends on its loads
and not on the clock.

.. crossings begin

Made by ``make outside-crossings`` on revision 3fe981b, from the schematic, with pa_core extracted.

.. csv-table::
   :header: "Row", "Limit", "Unit", "ss_cold_hv", "ff_hot_lv", "ss_hot_bcs", "ff_cold_wcs"

   "current from every supply of the IP in power-down, on transistors", "at most 5", "uA", "1.0319", "1.5032", "1.0401", "1.4962"
   "switch saturation current at the gate's settled high level and 1 V drain over its peak current on the plateau, stage at code 7", "at least 1.5", "", "1.5336", "1.5326", "1.6134", "1.5073"
   "10 to 90 % rise of the switch gate between its settled plateau levels, stage at code 7", "at most 40", "ps", "34.856", "37.521", "58.731, missed", "24.436"
   "90 to 10 % fall of the switch gate between its settled plateau levels, stage at code 7", "at most 40", "ps", "31.613", "37.03", "50.972, missed", "24.74"
   "settled high level of the switch gate, the mean of the top quarter of its swing, above the switch's Vth (gate voltage at 100 nA/um and 0.1 V drain)", "at least 0.75", "V", "0.92033", "0.84408", "0.86795", "0.88869"
   "settled low level of the switch gate, the mean of the bottom quarter of its swing, below the switch's Vth", "at least 0", "V", "0.19025", "0.02682", "-0.022039, missed", "0.23566"
   "gate DC level within 5 mV of its final value, period by period, after pd falls", "at most 100", "ns", "36.25", "25.417", "86.25", "71.667"
   "detector trip point less 2.2 VDD at the drain, on the stage's own drain, in LSB of the bank's step of drain peak measured by the same run at that corner", "at least -0.5, at most 0.5", "LSB", "-0.32404", "0.75509, missed", "0.48846", "-0.11491"
   "on the release of pd, the last bank gate at its code ahead of drv_off starting to fall, dig_if on its real loads", "at least 5", "ns", "11.045", "7.0162", "6.2484", "11.693"
   "on entry to power-down, drv_off fully high ahead of the first bank gate starting to fall", "at least 0", "ns", "11.267", "5.1795", "5.6371", "10.261"
   "power-down current of every supply pin against its budget", "at most 2.5", "uA", "1.0319", "1.5032", "1.0401", "1.4962"
   "stage output power at the core bench's code, not calibrated", "at least 8", "dBm", "11.502, met (stretch)", "9.156, met (stretch)", "8.8613, met (stretch)", "11.677, met (stretch)"
   "stage PAE at the core bench's code, not calibrated", "at least 20", "%", "26.003, met (stretch)", "23.456, met (stretch)", "22.597, met (stretch)", "25.948, met (stretch)"
   "drain peak at the core bench's code, not calibrated", "at most 3.3", "V", "2.8982, met (stretch)", "2.3289, met (stretch)", "2.2647, met (stretch)", "2.9567, met (stretch)"

.. crossings end

The rows that miss are listed below with their figures, each under its key in
signoff/pending. The gate edges miss at ss_hot too, and are open there under the rows'
own keys.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Key in signoff/pending
   * - ff_hot_lv
     - detector_trip
     - +0.755 LSB
     - within 0.5 LSB
     - crossing_ff_hot_lv_detector_trip
   * - ss_hot_bcs
     - gate_rise
     - 58.7 ps
     - at most 40 ps
     - crossing_ss_hot_bcs_gate_rise
   * - ss_hot_bcs
     - gate_fall
     - 51.0 ps
     - at most 40 ps
     - crossing_ss_hot_bcs_gate_fall
   * - ss_hot_bcs
     - gate_low
     - -0.022 V
     - at least 0 V
     - crossing_ss_hot_bcs_gate_low

On the drawn core with the threshold-tracking gate bias, the switch's saturation margin at
code 7 holds at every crossing (1.53, 1.53, 1.61 and 1.51), and the gate settles within
25 to 86 ns. At ff_hot_lv the switch's threshold falls to 0.461 V and the gate's low
plateau now lies 27 mV under it, so the switch turns off and the core bench gives its
figures there (9.16 dBm, 23.5 % PAE and a 2.33 V drain peak at code 7, not calibrated).
At ss_hot_bcs the fast rppd of gate_bias's reference raises the gate's DC level while the
slow, hot switch keeps its threshold at 0.603 V, so the low plateau lies 22 mV above the
threshold and the switch conducts a little through the whole off half of the period. Its
output power and PAE at code 7 (8.86 dBm, 22.6 %) stay within the stretch rows. The gate
edges there (58.7 ps and 51.0 ps) are a few ps slower than at ss_hot (56.6 ps and
51.3 ps).

The detector trips high at ff_hot_lv, at 2.227 VDD, 0.755 LSB above 2.2 VDD (LSB
38.8 mV), with the lowest hold slope of the four (0.652), and at ss_hot_bcs at 0.488 LSB,
just within the row (hold slope 0.633). At ss_cold_hv and ff_cold_wcs the errors are
-0.324 and -0.115 LSB. The detector's crossings of 2.2 VDD lie at codes 6.95,
4.37, 2.72 and 7.99, inside the bank's range at every crossing.

dig_if's wake lead is 6.25 ns at ss_hot_bcs, the shortest of the four (7.02 to 11.69 ns
elsewhere), against 5 ns. On entry to power-down the driver stops 5.18 to 11.27 ns ahead
of the first bank gate. The power-down current is 1.03 to 1.50 uA, within the budget of
2.5 uA.

Code sweep of the stage
-----------------------

The core bench runs at each code from 0 to 15 at ss_hot and ff_cold, with the drive, bank
and output network on transistors. The peak over VDD column locates the 2.2 VDD crossing
that calibration should find. The limits in bench/outside/sweep.toml are the
specification's, and the rows are stretch rows, because most codes of a sweep are not the
calibrated one.

.. sweep begin

Made by ``make outside-sweep`` on revision f5b51bf, from the schematic.

ss_hot, VDD 1.08 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "2.393", "2.215", "9.014", "23.97", "46.59"
   "1", "2.346", "2.172", "8.953", "23.67", "46.16"
   "2", "2.302", "2.131", "8.895", "23.37", "45.68"
   "3", "2.264", "2.096", "8.833", "23.01", "45.01"
   "4", "2.224", "2.059", "8.773", "22.67", "44.37"
   "5", "2.193", "2.03", "8.71", "22.27", "43.52"
   "6", "2.163", "2.003", "8.647", "21.88", "42.64"
   "7", "2.136", "1.978", "8.584", "21.45", "41.68"
   "8", "2.105", "1.949", "8.511", "21", "40.63"
   "9", "2.082", "1.928", "8.445", "20.56", "39.6"
   "10", "2.061", "1.908", "8.378", "20.13", "38.58"
   "11", "2.041", "1.89", "8.309", "19.69", "37.55"
   "12", "2.022", "1.872", "8.239", "19.25", "36.49"
   "13", "2.005", "1.856", "8.17", "18.81", "35.47"
   "14", "1.989", "1.841", "8.099", "18.38", "34.45"
   "15", "1.973", "1.827", "8.029", "17.95", "33.47"

ff_cold, VDD 1.32 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "3.437", "2.604", "12.2", "27.94", "53.55"
   "1", "3.373", "2.555", "12.16", "27.76", "53.52"
   "2", "3.312", "2.509", "12.12", "27.57", "53.41"
   "3", "3.259", "2.469", "12.08", "27.3", "53.06"
   "4", "3.202", "2.426", "12.04", "27.05", "52.69"
   "5", "3.158", "2.393", "12", "26.72", "52.06"
   "6", "3.116", "2.361", "11.96", "26.39", "51.36"
   "7", "3.08", "2.333", "11.92", "26.03", "50.56"
   "8", "3.032", "2.297", "11.87", "25.58", "49.49"
   "9", "3.002", "2.274", "11.83", "25.2", "48.57"
   "10", "2.973", "2.252", "11.79", "24.8", "47.59"
   "11", "2.947", "2.233", "11.75", "24.41", "46.61"
   "12", "2.92", "2.212", "11.7", "23.98", "45.54"
   "13", "2.898", "2.195", "11.66", "23.58", "44.54"
   "14", "2.876", "2.179", "11.62", "23.18", "43.51"
   "15", "2.857", "2.164", "11.58", "22.78", "42.53"

.. sweep end

The peak over VDD falls steadily with the code at both corners. At ss_hot it crosses
2.2 VDD between codes 0 and 1 (2.215 and 2.172 VDD), and at ff_cold between codes 12 and
13 (2.212 and 2.195 VDD), which agrees with the codes that the top bench calibrates to
there (1 and 13, outside-reltol). The bank's step near the crossing is 0.043 VDD at ss_hot
and 0.017 VDD at ff_cold. At ss_hot the crossing lies 0.35 of a code above code 0, so a
slower case has no code left below it, and at ff_cold it lies 2.3 codes below code 15. At the calibrated codes the stage gives 8.95 dBm and 23.7 % PAE at ss_hot, and
11.66 dBm and 23.6 % at ff_cold.

The stretch rows miss only away from the calibrated codes. The drain peak exceeds 3.3 V at
ff_cold at codes 0 to 2 (3.437 V at code 0), and at ss_hot the PAE falls below 20 % from
code 11 and the drain efficiency below 40 % from code 9.

The target exits non-zero on the row switch_isat of signoff/renvar.toml, which the sweep
judges at every code. It misses at ss_hot from code 4 (1.467) to code 15 (1.215), and at
ff_cold from code 8 (1.486) to code 15 (1.338). At ff_cold this includes the calibrated
code 13, at 1.373, which the row's own figure at code 7 does not show. The case is listed
in signoff/pending as ``sweep_ff_cold_switch_isat``.

Late start at ss_cold
---------------------

The top bench runs twice at ss_cold: once with start at the fall of pd, and once with
start and every later event 1 us after it (the deck's ``start_delay``, set by the derived
corner ss_cold_late). The second run's read time and windows are those of
signoff/renvar.toml moved by the same 1 us. The calibrated codes must be equal, which shows
that every node released by pd has settled within the 10-cycle wait.

Both runs use a copy of bench/top.sp whose ``numdgt`` is checked to be at least 12, as the
deck now sets it. At 8 digits the written time near 1.42 us resolves only 10 fs, while the
simulator steps by less than that at the clock's breakpoints, so a late window can hold two
rows with the same time, which the figure script rejects.

.. late begin

Made by ``make outside-late`` on revision f5b51bf, from the schematic.

.. csv-table::
   :header: "Corner", "prompt_code", "late_code", "Codes", "Done (both runs)", "cal_err (both runs)"

   "ss_cold and ss_cold_late", "4", "4", "equal", "1, 1", "0, 0"

.. late end

Both runs end with done high, cal_err low and code 4. Their output power (9.452 and
9.455 dBm), PAE (25.22 and 25.24 %) and drain peak (2.388 and 2.387 V) agree, so every
node released by pd has settled within the 10-cycle wait at ss_cold.

Calibrated code at reltol 1e-4
------------------------------

The top deck runs at reltol 3e-3, where a comparator decision a few mV from its threshold
is not reliable. The target copies the deck with its reltol changed to 1e-4 and its
``numdgt`` at 12 or more (build/outside/reltol/top_fine.sp, each option checked to occur
exactly once), and runs both decks at the four corners.

.. reltol begin

Made by ``make outside-reltol`` on revision adc6c08, from the schematic, with pa_core extracted.

.. csv-table::
   :header: "Corner", "coarse_code", "fine_code", "Codes", "Done (both runs)", "cal_err (both runs)"

   "tt", "7", "7", "equal", "1, 1", "0, 0"
   "ss_hot", "2", "3", "differ by +1", "1, 1", "0, 0"
   "ss_cold", "6", "6", "equal", "1, 1", "0, 0"
   "ff_cold", "12", "12", "equal", "1, 1", "0, 0"

.. reltol end

The two tolerances agree at tt, ss_cold and ff_cold (codes 7, 6 and 12), and part at
ss_hot, where the deck's 3e-3 ends at code 2 and 1e-4 at code 3. Both runs at ss_hot
finish with done high and cal_err low, so one decision at ss_hot lies within the
simulator's error at 3e-3; at 1e-4 the search finds the peak at code 2 over the reference,
where the det bench puts code 2 0.51 LSB under it (crossing at 1.49). At tt and ss_cold
both tolerances end one code above the det bench's crossing (5.79 and 4.84), where the held
peak at the code below lies within 0.21 LSB of the reference. The calibration in the whole
circuit therefore ends at or one code above the det bench's first code over the crossing,
on the side of the lower drain peak (doc/failures.rst). Between the two tolerances the
output power moves by 0.01 to 0.04 dB and the PAE by 0.09 to 0.29 points, and the drain
peak by at most 16 mV. The case is listed in signoff/pending as ``reltol_ss_hot_code``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output power, 3e-3 and 1e-4 (dBm)
     - PAE, 3e-3 and 1e-4 (%)
     - Drain peak over the run, 3e-3 and 1e-4 (V)
   * - tt
     - 10.40, 10.41
     - 24.93, 25.02
     - 2.802, 2.806
   * - ss_hot
     - 8.98, 8.95
     - 23.47, 23.36
     - 2.436, 2.452
   * - ss_cold
     - 9.46, 9.51
     - 24.57, 24.86
     - 2.481, 2.489
   * - ff_cold
     - 11.57, 11.59
     - 24.98, 25.10
     - 3.086, 3.089

The table is read from the same runs, whose top bench prints these figures beside the code.

Mismatch at ff_cold
-------------------

The locked mismatch row runs at typical, while ff_cold has the highest drain peak. The det
bench and the top bench therefore run 16 mismatch samples each at ff_cold, beside the
corner's nominal run. The detector's budget is a systematic error of 0.5 LSB and a 3-sigma
spread of 0.06 V at the drain, which the row trip_spread holds as a standard deviation of
at most 0.02 V. A sample's own trip error beyond 0.5 LSB is recorded and gates nothing.

.. mismatch-det begin

Made by ``make outside-mismatch-det`` on revision 4844ca8, from the schematic, with pa_core extracted.

.. csv-table::
   :header: "Sample", "trip_sample"

   "1", "1.212"
   "2", "0.9824"
   "3", "0.2431"
   "4", "0.5537"
   "5", "-0.0008378"
   "6", "0.7527"
   "7", "0.6113"
   "8", "0.3601"
   "9", "0.1551"
   "10", "0.8554"
   "11", "0.8655"
   "12", "0.9884"
   "13", "-0.1321"
   "14", "0.1435"
   "15", "0.0356"
   "16", "0.4556"

.. csv-table::
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"

   "detector trip point less 2.2 VDD at the drain, on the stage's own drain, in LSB of the bank's step of drain peak measured by the same run at that corner", "at least -0.5, at most 0.5", "0.33502", "LSB", "ff_cold", "0.33502", "0.33502", "met on the schematic"
   "detector trip point at the drain, standard deviation over the samples, a third of the 3-sigma budget of 0.06 V", "at most 0.02", "0.014343", "V", "ff_cold, sigma of 16 samples", "0.014343", "0.014343", "met on the schematic"
   "detector trip error of each sample, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "1.2115", "LSB", "ff_cold sample 1", "-0.13206", "1.2115", "missed on the schematic (stretch)"

.. mismatch-det end

The detector's trip at ff_cold spreads with a standard deviation of 14.3 mV at the drain
over the 16 samples (trip_spread, at most 20 mV), so its 3 sigma of 43 mV lies within the
budget of 60 mV. The nominal run's trip error is +0.335 LSB (LSB 29.0 mV at ff_cold). The
samples' own errors lie from -0.13 to +1.21 LSB with a mean of +0.51 LSB, and 8 of the 16
lie beyond +0.5 LSB, where a calibration can end one code above the code of the drain's
own crossing, on the side of the lower drain peak. That row is a stretch row and gates
nothing, because the budget of 0.5 LSB is systematic.

.. mismatch-top begin

Made by ``make outside-mismatch-top`` on revision 545dcbb, from the schematic, with pa_core extracted.

.. csv-table::
   :header: "Sample", "vds_peak_mismatch", "top_done", "top_error", "top_code", "top_pout"

   "1", "3.066", "1", "0", "10", "11.59"
   "2", "3.077", "1", "0", "11", "11.6"
   "3", "3.113", "1", "0", "13", "11.62"
   "4", "3.089", "1", "0", "11", "11.64"
   "5", "3.094", "1", "0", "12", "11.6"
   "6", "3.098", "1", "0", "12", "11.6"
   "7", "3.091", "1", "0", "12", "11.58"
   "8", "3.094", "1", "0", "12", "11.58"
   "9", "3.084", "1", "0", "13", "11.52"
   "10", "3.073", "1", "0", "11", "11.57"
   "11", "3.078", "1", "0", "11", "11.59"
   "12", "3.082", "1", "0", "11", "11.61"
   "13", "3.073", "1", "0", "12", "11.51"
   "14", "3.097", "1", "0", "12", "11.6"
   "15", "3.078", "1", "0", "12", "11.54"
   "16", "3.071", "1", "0", "11", "11.57"

.. csv-table::
   :header: "Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"

   "whole circuit with its calibration logic, output power after calibration, typical corner", "at least 8", "11.574", "dBm", "ff_cold", "11.574", "11.574", "met on the schematic"
   "output power into 50 ohms after calibration, whole circuit at every corner", "at least 8", "11.574", "dBm", "ff_cold", "11.574", "11.574", "met on the schematic"
   "power-added efficiency after calibration, every supply of the IP counted, driver chain included", "at least 20", "24.981", "%", "ff_cold", "24.981", "24.981", "met on the schematic"
   "peak drain-source voltage of the switch after calibration", "at most 3.3", "3.0857", "V", "ff_cold", "3.0857", "3.0857", "met on the schematic"
   "peak drain-source voltage after calibration, with mismatch, every sample", "at most 3.3", "3.113", "V", "ff_cold sample 3", "3.0656", "3.113", "met on the schematic"
   "power from every supply of the IP while transmitting after calibration", "at most 50", "56.967", "mW", "ff_cold", "56.967", "56.967", "missed on the schematic"
   "output power over the power of the drain feed supply", "at least 40", "47.697", "%", "ff_cold", "47.697", "47.697", "met on the schematic (stretch)"
   "highest level of the driver chain's rail over the whole run (power-up, calibration, sleep and wake), against the lv devices' 1.32 V plus 5 %", "at most 1.386", "1.3235", "V", "ff_cold", "1.3235", "1.3235", "met on the schematic"
   "output power after calibration against its budget with the core extracted, which binds at ss_hot", "at least 8.5", "11.574", "dBm", "ff_cold", "11.574", "11.574", "met on the schematic"
   "power-added efficiency after calibration against its budget, which binds at ss_hot", "at least 24", "24.981", "%", "ff_cold", "24.981", "24.981", "met on the schematic"
   "output power over the drain feed's supply power against its budget", "at least 50", "47.697", "%", "ff_cold", "47.697", "47.697", "missed on the schematic"
   "power from every supply of the macro while transmitting, against the budget of 26 mW drain feed, 15 mW driver and 1 mW aux", "at most 42", "56.967", "mW", "ff_cold", "56.967", "56.967", "missed on the schematic"
   "drain peak over the whole run against its budget, which binds at ff_cold", "at most 3", "3.0857", "V", "ff_cold", "3.0857", "3.0857", "missed on the schematic"
   "drain peak in the transmit window, at the calibrated code, against the architecture's budget for the drain peak after calibration, which binds at ff_cold; budget_vds_peak holds the whole run to the same budget", "at most 3", "2.895", "V", "ff_cold", "2.895", "2.895", "met on the schematic"
   "calibration finished in every sample", "at least 1", "1", "", "ff_cold sample 1", "1", "1", "met on the schematic"
   "no presence or verify failure in any sample", "at most 0", "0", "", "ff_cold sample 1", "0", "0", "met on the schematic"
   "calibrated code of each sample", "at least 0, at most 15", "13", "", "ff_cold sample 3", "10", "13", "met on the schematic (stretch)"
   "output power of each sample after calibration", "at least 8", "11.511", "dBm", "ff_cold sample 13", "11.511", "11.642", "met on the schematic"

.. mismatch-top end

Every sample of the top bench calibrates with done high and cal_err low. The codes lie
from 10 to 13 about the nominal run's 12 (six samples at 11, seven at 12, two at 13 and one
at 10), and the output power from 11.51 to 11.64 dBm. Every sample leaves at least two
codes above its own for a load that lowers the drain's resistance. The drain peak over the
run, 3.066 to 3.113 V, meets the 3.3 V limit and lies above the budget of 3.0 V; it is set
by the presence step and the first search trial at code 7 (budget_vds_peak in
signoff/pending), so it moves little with the final code. The nominal run's peak in the
transmit window is 2.895 V.

The target exits non-zero because supply_power, which the specification bounds at typical
only, reads 57.0 mW at ff_cold, where it gates nothing, and the budget rows on drain
efficiency and supply power, which bind at tt, read as missed there too. At tt the whole
circuit draws 43.5 mW (top bench, signoff/pending), within the 50 mW limit and above the
budget of 42 mW.
