Renvar datasheet
================

Renvar is a 2.4 GHz transmit power amplifier for IHP SG13G2. It delivers at least 8 dBm into
50 ohm from the chip's 1.2 V rail over 1.08 to 1.32 V and -40 to 85 C. A common-source switch
of ten 100 um sg13_hv_nmos devices is driven through a coupling capacitor and works into a
lossy feed inductor, a shunt capacitance and an L-section that presents about 42 ohm at the
drain. The shunt capacitance is several times the Class E value, so the stage runs between
Class E and Class C and its drain peak stays near 2.2 VDD. The sizing follows a loss-aware
model of the stage ("Performance study of CMOS power amplifiers", the sections on the finite
DC-feed inductance and on the switch's on resistance).

Process and temperature move the drain peak, so a 4-bit binary bank trims the shunt
capacitance at start-up. The calibration logic renvar_cal runs a binary search of the bank
code against a peak detector and keeps the smallest code whose drain peak does not exceed
2.2 VDD. The analog macro is renvar. renvar_cal is synthesised logic on the chip's digital
rail, outside the macro.

Block diagram
-------------

.. figure:: datasheet_diagram.png
   :alt: Renvar block diagram

   Blocks of renvar and renvar_cal, drawn by ``make datasheet-plots``
   (doc/plot_datasheet.py diagram).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
   * - drv_pre
     - NOR of rf_in and pd, tapered lv inverters, and the hv pmos header that feeds the
       whole chain and opens in power-down
   * - drv_last
     - last inverter, coupling capacitor Cc (23.3 pF) into the switch gate, bias resistor Rb
       from gate_bias, and the gate clamp for power-down
   * - gate_bias
     - hv replica of the switch at a fixed current density, fed at its drain by a saturated
       pmos, with a pmos follower that holds vgb one Vsg above the drain, so that the gate's
       DC level sits a fixed overdrive above the switch's threshold; its own reference
       current and a wake boost
   * - pa_switch
     - ten separate 100 um sg13_hv_nmos devices, L 0.45 um
   * - pa_bank
     - 15 units of 105 fF cap_cmim in binary groups, each unit with its own 128 um hv switch
       and an rppd pull-up that biases it while off, and a dummy unit at each end of the row
   * - det_peak
     - compensated capacitive divider from the drain, source-follower peak hold, replica
       follower on the reference, and the rppd ladder that gives vref (2.2 VDD at the drain)
       and vref_low (the presence level)
   * - cmp_latch
     - pmos-input StrongARM latch with an SR latch, strobed by cmp_clk
   * - bias
     - rppd into a diode-connected lv nmos, mirrored to the followers
   * - dig_if
     - input and output buffers of the digital pins and the power-down sequencer
   * - Lf, Cs, Ls, Cp
     - feed inductor 3.0 nH, series Cs 4.9 pF and Ls 4.3 nH, shunt Cp 0.58 pF at rf_out.
       The inductors are lumped models with a Q of 10 and are not part of the drawn core.

Pins
----

The three supplies of renvar are one rail on chip. They are separate pins so that every
testbench can measure each of them.

.. list-table:: renvar, analog macro
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - 2.4 GHz clock, 0 to VDD
   * - rf_out
     - output
     - to the 50 ohm load, DC blocked by Cs
   * - vdd_pa
     - supply
     - top of the feed inductor
   * - vdd_drv
     - supply
     - driver chain
   * - vdd_aux
     - supply
     - bias, gate bias, detector, comparator, bank pull-ups and dig_if
   * - vss
     - ground
     -
   * - pd
     - input
     - power-down, active high
   * - code[3:0]
     - input
     - bank code, 0 is the least capacitance and the highest drain peak
   * - det_rst
     - input
     - clears the peak hold while high
   * - ref_sel
     - input
     - selects vref_low, the presence level, while high
   * - cmp_clk
     - input
     - comparator strobe, decision on the rising edge
   * - cmp_out
     - output
     - high when the held peak exceeds the selected reference

.. list-table:: renvar_cal, calibration logic
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - calibration clock, 100 MHz at most
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a calibration
   * - pd
     - input
     - power-down, shared with renvar, aborts a calibration in progress
   * - cmp
     - input
     - from cmp_out of renvar
   * - code[3:0]
     - output
     - bank code, held after done
   * - det_rst, cmp_clk, ref_sel
     - output
     - detector controls, to the pins of the same names on renvar
   * - done
     - output
     - high once a calibrated code is held
   * - cal_err
     - output
     - high when the presence or the verify step failed

Operation
---------

Calibration
~~~~~~~~~~~

A calibration starts at the rising clk edge that samples a rising edge of start while pd is
low. That edge is cycle 0 below. A start that arrives while pd is high is stored and acted
on at the first edge after pd falls, so the wait is always counted from the later of start
and the fall of pd. A new start during or after a calibration starts a new one from cycle 0, with done low
until it ends.

Every step takes 3 cycles. In the first cycle the step's code is applied and det_rst is
high, which clears the hold. The hold acquires the drain peak in the second cycle. cmp_clk
is high in the third cycle and its rising edge makes the comparator decide. cmp is read at
the rising edge that ends the step, where the next step's code is applied.

.. list-table:: Calibration sequence, cycles of clk from the start
   :header-rows: 1

   * - Step
     - Cycles
     - code
     - ref_sel
     - Decision at the end of the step
   * - Wait
     - 0 to 9
     - 15
     - low
     - none, so that the tap, the references, the gate bias and the driver rail settle
   * - Presence
     - 10 to 12
     - 7
     - high
     - cmp must be high, which shows that the PA runs and the detector reads a peak.
       Otherwise the calibration fails at cycle 13.
   * - Search, bit 3
     - 13 to 15
     - 7
     - low
     - bit 3 of the result n is set when cmp is high
   * - Search, bit 2
     - 16 to 18
     - (n | 4) - 1
     - low
     - bit 2 is set when cmp is high
   * - Search, bit 1
     - 19 to 21
     - (n | 2) - 1
     - low
     - bit 1 is set when cmp is high
   * - Search, bit 0
     - 22 to 24
     - (n | 1) - 1
     - low
     - bit 0 is set when cmp is high
   * - Verify
     - 25 to 27
     - n
     - low
     - cmp low ends the calibration with done high at cycle 28. cmp high retries once at
       n + 1 when n is below 15, and fails the calibration when n is 15.
   * - Retry
     - 28 to 30
     - n + 1
     - low
     - cmp low ends the calibration at code n + 1 with done high at cycle 31, and cmp high
       fails it

A high cmp at a trial code means that the peak there exceeds the reference, so the result
must lie above the trial code and the bit is kept. The search leaves n at the smallest code
whose peak does not exceed the reference, and at 15 when even code 14 is over it. A
calibration takes 28 cycles, or 280 ns at 100 MHz, and 31 cycles (310 ns) with the retry. The retry keeps a single decision of a peak that lies just
under the reference at n from failing the calibration.

At 100 MHz the wait ends 100 ns after the start, the presence strobe comes at 120 ns and the
first search strobe at 150 ns. The switch gate's DC level comes within 5 mV of its final
value 30 to 78 ns after pd falls (drive.gate_settle_ns, ``make gate-drive``), slowest at
ss_cold.

.. list-table:: Outputs of renvar_cal
   :header-rows: 1

   * - State
     - code
     - done
     - cal_err
     - det_rst, cmp_clk, ref_sel
   * - After reset
     - 15
     - low
     - low
     - low
   * - Calibrating
     - step's code
     - low
     - low
     - as in the sequence
   * - Calibrated
     - n, or n + 1 after a retry
     - high
     - low
     - low
   * - Presence or verify failed
     - 15
     - low
     - high
     - low
   * - pd during a calibration
     - 15
     - low
     - low
     - low

A stuck comparator, a dead detector or a PA that does not run therefore ends at code 15,
the lowest drain peak, and never at code 0. A calibration aborted by pd does not restart
by itself. It needs a new start.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While pd is high, drv_pre is held by its NOR, the driver header and the ladder header are
open, the gate clamp is on, the bias and the gate bias are off, and the bank is forced to
code 0 so that no pull-up carries current. dig_if delays pd through an rppd and cap_cmim RC.
The driver is held off while pd or its delayed copy is high, and the bank is forced to 0 only
while both are high. On entry the driver therefore stops before the bank falls to code 0,
and on exit the bank returns to its code before the driver starts, because code 0 gives the
highest drain peak.

renvar_cal keeps a calibrated code and done through a power-down, so the PA resumes at the
stored code when pd falls and start is not pulsed. The top bench sleeps at 362 ns and wakes
at 382 ns after its calibration, and its drain peak covers the wake. Its output power from
20 to 40 ns after the wake (pout_wake_dbm, 9.43 dBm at tt in the CI run below against 10.40
dBm settled) is lower because the gate's DC level is still settling.

Characteristics
---------------

Corners
~~~~~~~

The corners are defined in signoff/corners.toml, which every configuration of the project
includes. A row is judged at all four unless it names fewer.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, MIM capacitors and HBT
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is printed by ``make datasheet-tables`` (doc/datasheet_table.py) from the
values.csv and table.md files that ``signoff run`` leaves under build/signoff/NAME/spec/ for
signoff/renvar.toml, pa_switch.toml, pa_bank.toml and drv_last.toml. These are the
figures of the last full CI run (``.ci/run``) on a clean clone of revision 280feca; the
commits after it changed only documents.
Min and Max are taken over the four corners, with the corner in parentheses, and Typ is tt.
A row that the specification bounds at tt alone has a Typ figure only. The power-down
current is taken at 1.32 V and 85 C at every process, so ss_hot and ss_cold give the same
figure. The status is that of signoff, and a stretch row gates nothing.

The view says what each run simulated. "extracted core" means that pa_core, drawn as one
cell that holds drv_last, pa_switch, pa_bank and the routes between them, comes from its
extracted layout (capacitance only, fingers merged into the schematic's instances) and
every other cell from its schematic with estimated wire loads.
"extracted" is the drawn block alone on its own bench. The table reads the view from the
cells that each run simulated (its cells.spice), because the netlist column of values.csv
reads schematic for these runs although they simulate the extracted drawn blocks. The
logic row comes from the reset test of renvar_cal in Icarus. The lines named
BENCH.FIGURE are figures that a bench printed beside its rows.

.. generated by doc/datasheet_table.py --table electrical from build/signoff/renvar/spec/values.csv build/signoff/pa_core/spec/values.csv build/signoff/pa_switch/spec/values.csv build/signoff/pa_bank/spec/values.csv build/signoff/drv_last/spec/values.csv

.. list-table:: Electrical characteristics, runs of 280feca
   :header-rows: 1

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Status
     - Bench, view
   * - pout
     - Output power into 50 ohm after calibration
     - 8.976 (ss_hot)
     - 10.4
     - 11.57 (ff_cold)
     - dBm
     - at least 8
     - met
     - top, extracted core
   * - pae
     - PAE, every supply of the macro counted
     - 23.47 (ss_hot)
     - 24.93
     - 24.98 (ff_cold)
     - %
     - at least 20
     - met
     - top, extracted core
   * - drain_efficiency
     - Drain efficiency (tt only)
     -
     - 48.6
     -
     - %
     - at least 40
     - met, stretch
     - top, extracted core
   * - supply_power
     - Supply power while transmitting (tt only)
     -
     - 43.54
     -
     - mW
     - at most 50
     - met
     - top, extracted core
   * - vds_peak
     - Switch drain peak over the whole run
     - 2.436 (ss_hot)
     - 2.801
     - 3.086 (ff_cold)
     - V
     - at most 3.3
     - met
     - top, extracted core
   * - pd_current
     - Power-down current (1.32 V, 85 C)
     - 1.032 (ss_hot)
     - 1.152
     - 1.503 (ff_cold)
     - uA
     - at most 5
     - met
     - pdown, extracted core
   * - detector_trip
     - Detector trip error at the drain
     - -0.3466 (ss_cold)
     - 0.1805
     - 0.335 (ff_cold)
     - LSB
     - -0.5 to 0.5
     - met
     - det, extracted core
   * - switch_isat
     - Switch saturation over peak current, code 7
     - 1.53 (ss_hot)
     - 1.568
     - 1.65 (ss_cold)
     -
     - at least 1.5
     - met
     - core, extracted core
   * - gate_rise
     - Switch gate rise, code 7
     - 24.49 (ff_cold)
     - 37.85
     - 56.56 (ss_hot)
     - ps
     - at most 40
     - missed
     - drive, extracted core
   * - gate_fall
     - Switch gate fall, code 7
     - 24.27 (ff_cold)
     - 34.05
     - 51.31 (ss_hot)
     - ps
     - at most 40
     - missed
     - drive, extracted core
   * - gate_high
     - Switch gate high level over Vth
     - 0.7638 (ss_cold)
     - 0.8907
     - 0.8967 (ff_cold)
     - V
     - at least 0.75
     - met
     - drive, extracted core
   * - gate_low
     - Switch gate low level under Vth
     - 0.01169 (ss_hot)
     - 0.09672
     - 0.2016 (ff_cold)
     - V
     - at least 0
     - met
     - drive, extracted core
   * - last_gate_edge
     - Slower gate edge, drv_last alone, code 7
     - 24.91 (ff_cold)
     - 38.89
     - 58.03 (ss_hot)
     - ps
     - at most 40
     - missed
     - edge, extracted
   * - wake_bank_lead
     - Bank at its code ahead of the driver at wake
     - 7.397 (ff_cold)
     - 8.966
     - 11.06 (ss_cold)
     - ns
     - at least 5
     - met
     - digif, extracted core
   * - sleep_driver_lead
     - Driver off ahead of the bank at sleep
     - 6.301 (ff_cold)
     - 7.943
     - 12.21 (ss_cold)
     - ns
     - at least 0
     - met
     - digif, extracted core
   * - bank_unit_q
     - Bank unit Q at 2.4 GHz
     - 8.806 (ss_hot)
     - 17.18
     - 32.75 (ff_cold)
     -
     - at least 20
     - missed
     - bank, extracted
   * - switch_gate_resistance
     - Switch gate resistance at 2.4 GHz
     - 3.162 (ss_cold)
     - 3.187
     - 3.207 (ff_cold)
     - ohm
     - at most 5
     - met
     - switch, extracted
   * - cal_code
     - Calibrated code less the model's 2.2 VDD crossing
     - -0.3578 (ff_cold)
     - -0.07157
     - 0.4806 (ss_cold)
     - LSB
     - -1 to 1
     - met
     - model, command python3 bench/model_bench.py on the extracted core
   * - model_pout
     - Model output power less the transistors'
     - -0.01216 (tt)
     - -0.01216
     - 0.01965 (ss_cold)
     - dB
     - -1 to 1
     - met
     - model, command python3 bench/model_bench.py on the extracted core
   * - logic_bench
     - Logic bench failures
     -
     - 0
     -
     -
     - at most 0
     - met
     - logic, command sh tests/run_logic.sh
   * - logic_cases
     - Logic bench cases checked
     -
     - 28
     -
     -
     - at least 16
     - met
     - logic, command sh tests/run_logic.sh
   * - logic_reset
     - renvar_cal outputs unknown after reset
     -
     - 0
     -
     -
     - at most 0
     - met
     - logic, command sh tests/run_logic.sh
   * - flow_setup
     - renvar_cal setup slack, slow and fast corners
     -
     - 4.575
     -
     - ns
     - at least 0
     - met
     - flow, command sh flow/run_flow.sh
   * - flow_hold
     - renvar_cal hold slack, slow and fast corners
     -
     - 0.1155
     -
     - ns
     - at least 0
     - met
     - flow, command sh flow/run_flow.sh
   * - flow_routed
     - renvar_cal routing and DRC violations
     -
     - 0
     -
     -
     - at most 0
     - met
     - flow, command sh flow/run_flow.sh
   * - gate_settle
     - gate DC level within 5 mV of its final value, period by period, after pd falls
     - 30.42 (tt)
     - 30.42
     - 79.17 (ss_cold)
     - ns
     - at most 100
     - met
     - drive, extracted core
   * - gate_bias_feed
     - Vds less Vdsat of the pmos that feeds the hv replica in gate_bias, levels read 260 ns after pd falls
     - 0.2693 (ss_hot)
     - 0.5304
     - 0.7826 (ff_cold)
     - V
     - at least 0.1
     - met
     - biasop, extracted core
   * - gate_bias_density
     - current density of the hv replica that sets the switch gate's DC level, within 20 % of 18 uA/um
     - 15.09 (ss_hot)
     - 17.8
     - 20.83 (ff_cold)
     - uA/um
     - 14.4 to 21.6
     - met
     - biasop, extracted core
   * - gate_bias_power
     - gate_bias supply power after wake-up (tt only)
     -
     - 0.4132
     -
     - mW
     - at most 0.5
     - met
     - biasop, extracted core
   * - gate_bias_loop
     - rebound of vgb after its first dip, over the dip, when 5 uA is taken from the replica's drain, on drv_last and the switch; 25 % is a phase margin of about 45 degrees for a loop of two poles
     - 0 (ss_hot)
     - 13.62
     - 19.65 (ff_cold)
     - %
     - at most 25
     - met
     - biasop, extracted core
   * - driver_rail
     - highest level of the driver chain's rail over the whole run (power-up, calibration, sleep and wake), against the lv devices' 1.32 V plus 5 %
     - 1.07 (ss_cold)
     - 1.199
     - 1.324 (ff_cold)
     - V
     - at most 1.386
     - met
     - top, extracted core
   * - budget_pout
     - output power after calibration against its budget with the core extracted, which binds at ss_hot
     - 8.976 (ss_hot)
     - 10.4
     - 11.57 (ff_cold)
     - dBm
     - at least 8.5
     - met
     - top, extracted core
   * - budget_pae
     - power-added efficiency after calibration against its budget, which binds at ss_hot
     - 23.47 (ss_hot)
     - 24.93
     - 24.98 (ff_cold)
     - %
     - at least 24
     - missed
     - top, extracted core
   * - budget_drain_efficiency
     - output power over the drain feed's supply power against its budget (tt only)
     -
     - 48.6
     -
     - %
     - at least 50
     - missed
     - top, extracted core
   * - budget_supply_power
     - power from every supply of the macro while transmitting, against the budget of 26 mW drain feed, 15 mW driver and 1 mW aux (tt only)
     -
     - 43.54
     -
     - mW
     - at most 42
     - missed
     - top, extracted core
   * - budget_vds_peak
     - drain peak over the whole run against its budget, which binds at ff_cold
     - 2.436 (ss_hot)
     - 2.801
     - 3.086 (ff_cold)
     - V
     - at most 3
     - missed
     - top, extracted core
   * - budget_vds_peak_calibrated
     - drain peak in the transmit window, at the calibrated code, against the architecture's budget for the drain peak after calibration, which binds at ff_cold; budget_vds_peak holds the whole run to the same budget
     - 2.331 (ss_cold)
     - 2.617
     - 2.895 (ff_cold)
     - V
     - at most 3
     - met
     - top, extracted core
   * - budget_pd_current
     - power-down current of every supply pin against its budget (1.32 V, 85 C)
     - 1.032 (ss_hot)
     - 1.152
     - 1.503 (ff_cold)
     - uA
     - at most 2.5
     - met
     - pdown, extracted core
   * - core_gate_edge
     - slower of the 10 to 90 % rise and 90 to 10 % fall of the switch gate between its settled plateau levels, on the drawn core with its gate route, driven by drv_pre, stage at code 7
     - 24.92 (ff_cold)
     - 38.96
     - 58.11 (ss_hot)
     - ps
     - at most 40
     - missed
     - edge, extracted
   * - top.cal_code
     - Calibrated code
     - 2 (ss_hot)
     - 7
     - 12 (ff_cold)
     -
     -
     -
     - top, extracted core
   * - top.pdrv_mw
     - Driver chain power
     - 15.6 (ss_hot)
     - 20.41
     - 25.82 (ff_cold)
     - mW
     -
     -
     - top, extracted core
   * - det.trip_vdd
     - Detector trip point at the drain over VDD
     - 2.186 (ss_cold)
     - 2.207
     - 2.208 (ss_hot)
     -
     -
     -
     - det, extracted core
   * - det.lsb_mv
     - Drain peak step of one code near the crossing
     - 28.98 (ff_cold)
     - 43.81
     - 54.09 (ss_hot)
     - mV
     -
     -
     - det, extracted core
   * - drive.gate_settle_ns
     - Gate DC level within 5 mV after pd falls
     - 30.42 (tt)
     - 30.42
     - 79.17 (ss_cold)
     - ns
     -
     -
     - drive, extracted core

The rows after switch_gate_resistance in the table's first part, and switch_isat, the gate
rows, last_gate_edge, wake_bank_lead, sleep_driver_lead, bank_unit_q, core_gate_edge and
the budget rows, are the project's own targets, not rows of the specification. The gate
edges (gate_rise, gate_fall, last_gate_edge, core_gate_edge) and bank_unit_q miss at the
slow corners, and the budgets of PAE at ss_hot, drain efficiency and supply power at tt
and the drain peak over the run at ff_cold miss while the specification's limits hold.
signoff/pending lists each of them with its recorded attempts. The rows of the
real-number model, the logic bench and the flow are in the same run.

Mismatch
~~~~~~~~

The row vds_peak_mismatch runs the top bench with 16 fixed-seed mismatch samples at tt, in
the same CI run. The other lines of the table are figures that the same 16 runs printed.

.. generated by doc/datasheet_table.py --table mismatch from build/signoff/renvar/spec/values.csv build/signoff/pa_core/spec/values.csv build/signoff/pa_switch/spec/values.csv build/signoff/pa_bank/spec/values.csv build/signoff/drv_last/spec/values.csv

.. list-table:: Mismatch at tt, runs of 280feca
   :header-rows: 1

   * - Parameter
     - Min
     - Mean
     - Max
     - Unit
     - Limit
     - Status
     - Samples
     - Bench, view
   * - Switch drain peak over the whole run
     - 2.623
     - 2.789
     - 2.825
     - V
     - at most 3.3
     - met
     - 16
     - top, extracted core
   * - Calibrated code
     - 5
     - 6.5
     - 8
     -
     -
     -
     - 16
     - top, extracted core
   * - Output power
     - 10.32
     - 10.41
     - 10.5
     - dBm
     -
     -
     - 16
     - top, extracted core
   * - PAE
     - 24.36
     - 25.09
     - 25.68
     - %
     -
     -
     - 16
     - top, extracted core
   * - Supply power
     - 42.58
     - 43.42
     - 44.51
     - mW
     -
     -
     - 16
     - top, extracted core

Every sample ends its calibration with done high and cal_err low (cal_done 1 and cal_error 0
in each run's log).

Power accounting
~~~~~~~~~~~~~~~~

Supply power, PAE and power-down current count vdd_pa, vdd_drv and vdd_aux, the supplies of
the analog macro. PAE is the output power less the RF input power over the supply power.
renvar_cal is not counted. It sits on the chip's digital rail outside the macro, it is
co-simulated as event-driven logic with no supply current, and after calibration it only
holds its code. The transmit figures are read from 340 to 360 ns, after the calibration,
and the power-down currents from the pdown bench with rf_in running.

.. generated by doc/datasheet_table.py --table power from build/signoff/renvar/spec/values.csv build/signoff/pa_core/spec/values.csv build/signoff/pa_switch/spec/values.csv build/signoff/pa_bank/spec/values.csv build/signoff/drv_last/spec/values.csv

.. list-table:: Power accounting, runs of 280feca
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, view
   * - Drain feed (vdd_pa)
     - mW
     - 22.56
     - 17.44
     - 19.32
     - 30.12
     - top, extracted core
   * - Driver chain (vdd_drv)
     - mW
     - 20.41
     - 15.6
     - 16
     - 25.82
     - top, extracted core
   * - Bias, detector, comparator and dig_if (vdd_aux)
     - mW
     - 0.5786
     - 0.2762
     - 0.3167
     - 1.02
     - top, extracted core
   * - Total from the supplies
     - mW
     - 43.54
     - 33.31
     - 35.64
     - 56.97
     - top, extracted core
   * - RF input (rf_in through 50 ohm)
     - mW
     - 0.1078
     - 0.08278
     - 0.08257
     - 0.1373
     - top, extracted core
   * - Output power
     - dBm
     - 10.4
     - 8.976
     - 9.464
     - 11.57
     - top, extracted core
   * - Drain efficiency
     - %
     - 48.6
     - 45.31
     - 45.74
     - 47.7
     - top, extracted core
   * - PAE
     - %
     - 24.93
     - 23.47
     - 24.57
     - 24.98
     - top, extracted core
   * - Power-down current of vdd_pa at 1.32 V and 85 C
     - uA
     - 0.003457
     - 0.0008597
     - 0.0008597
     - 0.01114
     - pdown, extracted core
   * - Power-down current of vdd_drv at 1.32 V and 85 C
     - uA
     - 0.9475
     - 0.9359
     - 0.9359
     - 0.9419
     - pdown, extracted core
   * - Power-down current of vdd_aux at 1.32 V and 85 C
     - uA
     - 0.2014
     - 0.0952
     - 0.0952
     - 0.5502
     - pdown, extracted core
   * - Power-down current, total, at 1.32 V and 85 C
     - uA
     - 1.152
     - 1.032
     - 1.032
     - 1.503
     - pdown, extracted core

Typical curves
--------------

Drain and gate at tt
~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_waveform.png
   :alt: Drain and gate waveforms at tt, code 7

   Drain and switch gate over the last three RF periods of the core bench at tt and at
   code 7, the code that tt calibrates to on the top bench. ``make datasheet-runs`` on
   the circuit of revision fdb2f8d, pa_core drawn and extracted, plotted by ``make
   datasheet-plots``.

The core bench (bench/core.sp) runs the stage at a held code for 170 ns and reads its
figures from 150 to 170 ns, after the gate's DC level has settled. The same run
(``signoff sim signoff/renvar.toml core --corner tt --at code=7``) printed the figures
below.

.. list-table:: Core bench at tt, code 7, revision fdb2f8d, extracted core
   :header-rows: 1

   * - Figure
     - Value
   * - Output power
     - 10.40 dBm
   * - Drain efficiency
     - 48.5 %
   * - PAE
     - 25.0 %
   * - Supply power
     - 43.49 mW
   * - Drain peak (2.2 VDD is 2.64 V)
     - 2.615 V
   * - Gate high and low levels
     - 1.475 V and 0.487 V
   * - Switch Vth (100 nA/um, 0.1 V drain)
     - 0.584 V
   * - Gate rise and fall, 10 to 90 %
     - 37.9 ps and 34.1 ps
   * - Gate duty
     - 48.5 %
   * - Switch saturation over peak current
     - 1.568

The gate's high level is read as the mean of the top quarter of its swing, so the
coupling spike at the rising edge does not enter it. The drain falls to about 50 mV while
the switch is on and peaks just under 2.2 VDD.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet_supply.png
   :alt: Output power and PAE against VDD and temperature at tt

   Output power (blue) and PAE (red) of the whole circuit after calibration at tt, against
   VDD at 27 C and against temperature at 1.2 V, with the calibrated code at each point.
   doc/records/vdd_temp.csv, written by ``make datasheet-runs``.

``make datasheet-runs`` runs the top bench at tt with ``--at vdd=1.08,1.2,1.32`` and
``--at temp=-40,85`` and writes doc/records/vdd_temp.csv. Every run calibrates with done
high and cal_err low.

.. generated by doc/record_runs.py table doc/records/vdd_temp.csv

.. list-table:: Top bench at tt, revision fdb2f8d, extracted core
   :header-rows: 1

   * - VDD (V)
     - Temperature (C)
     - Code
     - done
     - cal_err
     - Output power (dBm)
     - PAE (%)
     - Drain efficiency (%)
     - Supply power (mW)
     - Drain peak over the run (V)
   * - 1.2
     - -40
     - 9
     - 1
     - 0
     - 10.6
     - 25.14
     - 47.94
     - 45.19
     - 2.699
   * - 1.08
     - 27
     - 6
     - 1
     - 0
     - 9.355
     - 24.4
     - 47.37
     - 34.97
     - 2.479
   * - 1.2
     - 27
     - 7
     - 1
     - 0
     - 10.4
     - 24.93
     - 48.6
     - 43.54
     - 2.801
   * - 1.32
     - 27
     - 8
     - 1
     - 0
     - 11.29
     - 24.91
     - 48.27
     - 53.53
     - 2.927
   * - 1.2
     - 85
     - 5
     - 1
     - 0
     - 10.15
     - 24.23
     - 48.13
     - 42.26
     - 2.722

The output power rises by 1.94 dB from 1.08 V to 1.32 V and falls by 0.45 dB from -40 C
to 85 C, while the PAE stays between 24.2 % and 25.1 %. The calibrated code follows the
drain peak over VDD, which at a fixed code rises with VDD and falls with temperature, so
the code moves from 6 to 8 over the supply range and from 9 to 5 over the temperature
range. The drain peak over the run includes the search's trial codes, which lie below the
final code, and is at most 2.93 V at 1.32 V (limit 3.3 V).

The supply power at 1.32 V and 27 C is 53.53 mW. The specification bounds the supply power
at 50 mW at tt alone (1.2 V, 27 C), where it is 43.54 mW, so signoff sim reports the row
supply_power as missed at the 1.32 V point of this sweep, and the sweep gates nothing.

Code sweep
~~~~~~~~~~

.. figure:: datasheet_sweep.png
   :alt: Drain peak, output power and PAE against the bank code at every corner

   Drain peak over VDD, output power and PAE of the real-number model at every code (lines),
   with the transistor points that its parameters come from (dots, drawn blocks extracted).
   model/records/model_sweep.csv and transistor_sweep.csv, written by ``make model-sweep``
   on the parameters of ``make model-params`` on revision 55e1767 (the circuit of
   4cab2d5), plotted by ``make datasheet-sweep-plot``.

The model (renvar_model in Icarus) interpolates linearly between the transistor points at
codes 0, 2, 4, 8, 12 and 15, so the points lie on its lines. Its drain peak crosses 2.2 VDD
between codes 6 and 7 at tt, 1 and 2 at ss_hot, 4 and 5 at ss_cold and 11 and 12 at
ff_cold, beside the det bench's crossings at 5.79, 1.49, 4.84 and 11.11, where the top
bench calibrates to codes 7, 2, 6 and 12. Output power and PAE fall with the code at every
corner, because each added
unit adds loss and moves the stage further from Class E. The model's rows cal_code and
model_pout, from ``make model-params``, are in doc/model.rst.

Drawn blocks
------------

pa_switch, pa_bank and drv_last are drawn by one Magic Tcl script each under layout/, and
layout/pa_core.tcl places the three built cells and draws the routes between them (``make
gds``); the pictures are rendered by ``make layout-plots``. Every bench of the whole circuit
simulates pa_core extracted. Each block has its own
configuration of kind analog with DRC, LVS and one row on the block alone, shown with the
electrical characteristics above. doc/layout.rst compares the extracted views with the
schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Layout
     - Own row
   * - pa_switch
     - .. image:: pa_switch.png
          :height: 150
     - gate resistance at 2.4 GHz, at most 5 ohm
   * - pa_bank
     - .. image:: pa_bank.png
          :height: 150
     - unit Q at 2.4 GHz, at least 20
   * - drv_last
     - .. image:: drv_last.png
          :height: 150
     - slower gate edge, at most 40 ps
   * - pa_core
     - .. image:: pa_core.png
          :height: 150
     - slower gate edge on the drawn core, at most 40 ps

Runs outside the characteristics
--------------------------------

Supply and temperature curves were run at tt alone (``make datasheet-runs``). The runs at
the crossings of the ranges, at reltol 1e-4 and with 16 mismatch samples of the top bench
and of the det bench at ff_cold are make targets of bench/outside.mk, recorded in
doc/outside_runs.rst with pa_core drawn and extracted. The calibration on an antenna that
is not 50 ohm and the top of the ISM band have not been run yet (signoff/pending,
review_load_pull and review_band_frequency).
