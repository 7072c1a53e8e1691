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

Made by ``make outside-crossings`` on revision a1dd353-dirty, from the schematic.

.. csv-table::
   :header: "Row", "Limit", "Unit", "ss_cold_hv", "ff_hot_lv", "ss_hot_bcs", "ff_cold_wcs"

   "current from every supply of the IP in power-down, on transistors", "at most 5", "uA", "0.15205", "0.54602", "0.15585", "0.54211"
   "switch saturation current at the gate's high level over its peak current, stage at code 7", "at least 1.5", "", "1.6547", "1.5183", "1.4074, missed", "1.8681"
   "detector trip point less 2.2 VDD at the drain, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "LSB", "-0.26568", "0.17217", "-0.0030802", "-0.16793"
   "on the release of pd, the last bank gate at its code ahead of drv_off starting to fall, dig_if on its real loads", "at least 5", "ns", "10.897", "6.7433", "6.0191", "11.504"
   "on entry to power-down, drv_off fully high ahead of the first bank gate starting to fall", "at least 0", "ns", "12.318", "6.6398", "7.4912", "11.189"
   "switch gate rise, 10 to 90 % between its plateaus", "at most 40", "ps", "24.1", "29.4", "43.9, missed", "17.8"
   "switch gate fall, 10 to 90 % between its plateaus", "at most 40", "ps", "20.6", "25.3", "39.7", "15.1"
   "switch gate high plateau above the switch threshold", "at least 0.75", "V", "0.80366", "0.75712", "0.67892, missed", "0.83855"
   "gate DC level within 5 mV of vgb after pd falls", "at most 100", "ns", "78.334", "59.584", "63.334", "67.084"
   "switch gate in power-down with rf_in running", "at most 50", "mV", "0.1838", "0.57183", "1.4626", "0.1472"
   "stage output power at the core bench's code, not calibrated", "at least 8", "dBm", "10.523, met (stretch)", "7.5473, missed (stretch)", "6.42, missed (stretch)", "10.928, met (stretch)"
   "stage PAE at the core bench's code, not calibrated", "at least 20", "%", "28.051, met (stretch)", "20.808, met (stretch)", "19.374, missed (stretch)", "28.006, met (stretch)"
   "drain peak at the core bench's code, not calibrated", "at most 3.3", "V", "2.92, met (stretch)", "2.1899, met (stretch)", "2.0719, met (stretch)", "2.9872, met (stretch)"

.. crossings end

Code sweep of the stage
-----------------------

The core bench runs at each code from 0 to 15 at ss_hot and ff_cold, with the drive, bank
and output network on transistors. The peak over VDD column locates the 2.2 VDD crossing
that calibration should find. The limits in bench/outside/sweep.toml are the
specification's, and the rows are stretch rows, because most codes of a sweep are not the
calibrated one.

.. sweep begin

Made by ``make outside-sweep`` on revision eb8757a-dirty, from the schematic.

ss_hot, VDD 1.08 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "2.162", "2.002", "5.92", "17.21", "28.39"
   "1", "2.14", "1.981", "5.981", "17.57", "29.16"
   "2", "2.116", "1.96", "6.041", "17.95", "29.99"
   "3", "2.094", "1.938", "6.078", "18.23", "30.62"
   "4", "2.07", "1.917", "6.137", "18.65", "31.52"
   "5", "2.05", "1.898", "6.154", "18.83", "32.01"
   "6", "2.03", "1.879", "6.173", "19.05", "32.54"
   "7", "2.01", "1.861", "6.177", "19.16", "32.9"
   "8", "1.989", "1.842", "6.21", "19.5", "33.68"
   "9", "1.972", "1.826", "6.2", "19.54", "33.88"
   "10", "1.954", "1.809", "6.19", "19.6", "34.09"
   "11", "1.938", "1.794", "6.171", "19.57", "34.17"
   "12", "1.923", "1.78", "6.161", "19.64", "34.38"
   "13", "1.908", "1.767", "6.133", "19.56", "34.33"
   "14", "1.892", "1.752", "6.106", "19.5", "34.29"
   "15", "1.878", "1.739", "6.072", "19.37", "34.13"

ff_cold, VDD 1.32 V

.. csv-table::
   :header: "Code", "Drain peak (V)", "Peak over VDD", "Output power (dBm)", "PAE (%)", "Drain efficiency (%)"

   "0", "3.261", "2.47", "10.93", "24.86", "36.77"
   "1", "3.228", "2.446", "10.95", "25.27", "37.63"
   "2", "3.202", "2.426", "10.97", "25.71", "38.56"
   "3", "3.173", "2.404", "10.98", "26.03", "39.31"
   "4", "3.138", "2.377", "11", "26.5", "40.33"
   "5", "3.105", "2.352", "11", "26.74", "40.95"
   "6", "3.078", "2.332", "11", "27.01", "41.62"
   "7", "3.053", "2.313", "10.99", "27.18", "42.11"
   "8", "3.018", "2.286", "10.99", "27.56", "43.02"
   "9", "2.992", "2.266", "10.98", "27.64", "43.36"
   "10", "2.963", "2.244", "10.97", "27.74", "43.71"
   "11", "2.936", "2.224", "10.95", "27.76", "43.92"
   "12", "2.914", "2.208", "10.93", "27.86", "44.26"
   "13", "2.893", "2.192", "10.91", "27.83", "44.35"
   "14", "2.871", "2.175", "10.89", "27.81", "44.43"
   "15", "2.849", "2.158", "10.87", "27.73", "44.41"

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

``make outside-late`` on revision 4244ac8-dirty left no record: build/outside/late/late/spec/values.csv holds no value.

.. late end

Calibrated code at reltol 1e-4
------------------------------

The top deck runs at reltol 2e-3, where a comparator decision a few mV from its threshold
is not reliable. The target copies the deck with its reltol changed to 1e-4 and its
``numdgt`` raised to 12 (build/outside/reltol/top_fine.sp, each option checked to occur
exactly once), and runs both decks at the four corners.

.. reltol begin
.. reltol end

Mismatch at ff_cold
-------------------

The locked mismatch row runs at typical, while ff_cold has the highest drain peak. The det
bench and the top bench therefore run 16 mismatch samples each at ff_cold. The detector's
budget is a systematic error of 0.5 LSB and a 3-sigma spread of 0.06 V at the drain, which
the row trip_spread holds as a standard deviation of at most 0.02 V. A sample's own trip
error beyond 0.5 LSB is recorded and gates nothing.

.. mismatch-det begin

Made by ``make outside-mismatch-det`` on revision 8d39f39, from the schematic.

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
   "detector trip point at the drain, three standard deviations over the samples", "at most 0.06", "2.9625", "V", "ff_cold, 3sigma of 16 samples", "2.8655", "2.9625", "missed on the schematic"
   "detector trip error of each sample, in steps of 0.04 VDD", "at least -0.5, at most 0.5", "0.73439", "LSB", "ff_cold sample 1", "-0.29773", "0.73439", "missed on the schematic (stretch)"

.. mismatch-det end

.. mismatch-top begin
.. mismatch-top end
