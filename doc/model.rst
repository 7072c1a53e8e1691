Stage model and sizing
======================

The stage is sized from a loss-aware model of the switched network ("Performance study
of CMOS power amplifiers", the sections on the finite DC-feed inductance and on the
switch's on resistance). The switch is a resistor while on and open while off, so the
network is linear in each half period. ``model/stage.py`` takes the periodic steady state
as the fixed point of the period map, in closed form with matrix exponentials, and gives
the drain waveform, the fundamental into 50 ohm, the supply power and the peak switch
current.

The network has five states: the feed current through Lf (series resistance omega Lf / 10),
the drain voltage on the shunt capacitance, the series arm current through Ls (omega Ls /
10) and Cs, the voltage on Cs, and the output voltage on Cp and the 50 ohm load. The bank's
on units lose power in their switches, which the model carries as a shunt conductance at
the fundamental.

Committed stage
---------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Switch
     - ten sg13_hv_nmos of 100 um (1000 um), drawn
   * - drv_last
     - pmos 600 um (ng 60), nmos 260 um (ng 26), Cc 18 cap_cmim units of 29.3 um (23.3 pF), drawn
   * - Bank
     - 15 units of 105 fF (cap_cmim 8.31 um), each with its own 128 um (ng 16) sg13_hv_nmos,
       in binary groups of 1, 2, 4 and 8, one dummy unit at each end of the row, drawn
   * - Output network
     - Lf 3.0 nH, Cs 4.9 pF, Ls 4.3 nH, Cp 0.58 pF

The bank's switches, its dummy units and the 3.0 nH feed were set on the extracted core by
the det bench (``make centring``, doc/layout.rst) after the switch's TopMetal1 straps had
added drain capacitance. The crossing sweep, the fit and the sizing runs below are of the
earlier design of commit 506a2c3 (207 um bank switches, Lf 3.7 nH, on the schematic), so their
crossings are not the committed design's; the refit on the drawn design is open under
review_sizing_script in signoff/pending.

Crossing sweep
--------------

``make crossing-sweep`` runs the core bench on the schematic at every code and at tt,
ss_hot, ss_cold and ff_cold, and writes model/records/core_sweep.csv with the design's
values beside it (core_sweep_design.json). The design is that of commit 506a2c3. The
calibration ends at the smallest code whose drain peak does not exceed 2.2 VDD. The
crossing is interpolated between the two codes around it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.2 VDD (V)
     - Crossing
     - Code
     - Drain peak (V)
     - Output power (dBm)
     - PAE (%)
     - Drain efficiency (%)
     - Supply (mW)
   * - tt
     - 2.64
     - 7.03
     - 8
     - 2.598
     - 10.49
     - 24.1
     - 46.4
     - 46.0
   * - ss_hot
     - 2.376
     - 1.23
     - 2
     - 2.339
     - 8.94
     - 23.6
     - 46.0
     - 32.9
   * - ss_cold
     - 2.376
     - 4.04
     - 5
     - 2.340
     - 9.46
     - 25.3
     - 48.0
     - 34.6
   * - ff_cold
     - 2.904
     - 13.73
     - 14
     - 2.898
     - 11.67
     - 23.6
     - 44.6
     - 61.6

Every corner crosses within the range, so no corner calibrates to code 0. The spread
from tt to ff_cold is 6.7 codes. Output power and PAE fall with the code at every
corner, because each added unit adds loss and moves the stage further from Class E, so
the best PAE is always at code 0.

The limits (8 dBm and 20 %) hold at every corner. Against the targets, ss_hot is 0.06 dB
short of 9 dBm, and ss_hot and ff_cold are 0.4 % short of 24 % PAE. The supply power at tt
is 46.0 mW against the 42 mW target (limit 50), and the driver chain takes 20.9 mW of it.
The switch's current margin at code 7 (switch_isat) is 1.497 at tt, 1.41 at ss_hot, 1.51
at ss_cold and 1.55 at ff_cold.

After the sweep, the detector's divider was made three times larger with the same ratio
(doc/failures.rst), which put about 117 fF more on the drain, and the fixed 60 fF drain
shunt of the sweep was removed. The det bench on the schematic then puts the crossing at
code 5.78 at tt, 0.08 at ss_hot, 3.24 at ss_cold and 12.39 at ff_cold (``signoff sim
signoff/renvar.toml det --corner CORNER --schematic``), 6.6 codes from tt to ff_cold. With
the drawn core extracted, the top bench calibrates to codes 4, 0, 2 and 11 (README).

Bank
----

The unit's on resistance sets its Q, Q = 1/(omega Ron C), and the switch's off
capacitance keeps part of the unit in circuit at code 0. The switch width for a unit Q
of Q0 is W = Q0 omega C R', where R' is the switch's on resistance times its width at the
gate drive of the corner. The ratio of off capacitance to unit capacitance,
Q0 omega R' C', is then fixed by the device, so the unit size only scales the step.

``make bank-q`` measures the bank alone (bench/bank_q.sp, model/bank.toml) on the
schematic at 2.4 GHz, drain at VDD, with every unit on against every unit off. The unit
Q is Im/Re of the difference of the two admittances. The bank's own Q at code 15 is
printed beside it.

.. list-table::
   :header-rows: 1

   * - Bank (make bank-q, bank-q-attempts)
     - Unit on (fF)
     - Step (fF)
     - Off share
     - Unit Q
     - Q at code 15
   * - 105 fF, 207 um (committed), tt
     - 107.9
     - 57.7
     - 0.47
     - 25.7
     - 30.4
   * - 105 fF, 207 um (committed), ss_hot
     - 117.4
     - 64.0
     - 0.45
     - 10.3
     - 15.1
   * - 105 fF, 300 um, ss_hot
     - 118.1
     - 55.1
     - 0.53
     - 16.4
     - 21.9
   * - 105 fF, 430 um, ss_hot
     - 118.4
     - 46.3
     - 0.61
     - 37.8
     - 31.4
   * - 156 fF, 640 um, ss_hot
     - 174.2
     - 69.9
     - 0.60
     - 182
     - 31.1

From the committed bank at ss_hot, R' is about 7700 ohm um and C' about 0.47 fF/um. At
tt the off units lose more than the on units of the 430 um and 640 um banks, so their
unit Q (the difference of two nearly equal real parts) is negative and means nothing
there.

The unit Q of 20 at ss_hot is not met. The committed bank gives 10.3. The 430 um switch
reaches 20 but raises the off share from 0.45 to 0.61, which adds about 280 fF at code 0
(4.4 of the committed steps) and cuts the step by 28 %, so tt to ff_cold would span about
9 codes against the 7 that the range leaves. The 156 fF unit with a 640 um switch keeps
the step but adds about 760 fF at code 0, which puts every corner about 11 codes lower
and tt below code 0 unless the network is retuned. The 300 um switch gives 16.4. The
range is kept, and the miss is listed in signoff/pending.

Device fit
----------

``make stage-fit`` fits the model's device figures at each corner to the crossing sweep
(``model/fit_device.py``, written to model/records/device_fit.json). It fits the switch's
on resistance, the fixed shunt capacitance (switch output, fixed drain shunt, detector
and wiring), the off unit's share, the duty and the bank switch's on resistance to the
drain peak, the output power, the drain feed power and the bank's loss at every code. The
driver and auxiliary powers are taken as measured.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch ron (ohm um)
     - Fixed shunt (pF)
     - Off share
     - Duty
     - Bank ron (ohm um)
     - Driver (mW)
     - Step (VDD)
     - Worst power error (dB)
     - Worst peak error (V)
   * - tt
     - 3812
     - 0.392
     - 0.56
     - 0.47
     - 10081
     - 20.8
     - 0.0294
     - +0.07
     - +0.031
   * - ss_hot
     - 5941
     - 0.349
     - 0.59
     - 0.43
     - 12905
     - 15.4
     - 0.0272
     - +0.07
     - +0.029
   * - ss_cold
     - 3825
     - 0.376
     - 0.56
     - 0.44
     - 11188
     - 15.6
     - 0.0300
     - -0.05
     - +0.028
   * - ff_cold
     - 2640
     - 0.410
     - 0.54
     - 0.49
     - 8329
     - 26.7
     - 0.0314
     - +0.08
     - +0.031

Over the 64 runs of the sweep the model follows the transistors within 0.08 dB of output
power and 0.031 V of drain peak (``make stage-fit``, fit_error_db). It puts the drain
peak's 2.2 VDD code within one code of the transistors' at every corner.

Sizing
------

``make stage-sizing`` runs ``model/sizing.py --committed`` on that fit and writes
model/records/stage_sizing.txt. At each corner it prints the code at which the model
puts the drain peak at 2.2 VDD beside the code of best PAE. The last column is the
calibrated code of the crossing sweep. The model lands one code high at every corner but
tt. Note that the sizing script takes the bank switch's off capacitance per um from the
typical fit at every corner, while the fitted off share ranges from 0.54 to 0.59.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak-targeted code
     - Code of best PAE
     - Output power (dBm)
     - PAE (%)
     - Code on transistors
   * - tt
     - 8
     - 0
     - 10.45
     - 24.0
     - 8
   * - ss_hot
     - 3
     - 0
     - 8.95
     - 24.3
     - 2
   * - ss_cold
     - 6
     - 0
     - 9.37
     - 25.1
     - 5
   * - ff_cold
     - 15
     - 0
     - 11.56
     - 22.6
     - 14

``make sizing`` searches a grid of feed inductance, output shunt, series inductance and
series capacitance at the fitted switch and keeps the point with the most output power at
a PAE of at least 24 % and a typical supply power under 50 mW. ``--bank-units`` prints the
crossing codes at every corner for other unit sizes, each switched for Q 20 at ss_hot.

Gate drive
----------

``make drive-attempts`` runs the drive bench on the schematic at ss_hot and ss_cold with
the committed chain, a chain with a third more drive in every stage after the NOR, and
the 850 um switch with its chain, Cc and drv_pre's last stage scaled with it.

.. list-table::
   :header-rows: 1

   * - Chain (make drive-attempts)
     - Corner
     - Rise (ps)
     - Fall (ps)
     - High over Vth (V)
     - Low below Vth (V)
     - Driver (mW)
   * - committed
     - ss_hot
     - 53.3
     - 50.0
     - 0.849
     - 0.044
     - 15.4
   * - committed
     - ss_cold
     - 50.3
     - 47.9
     - 0.745
     - 0.163
     - 15.7
   * - a third more drive
     - ss_hot
     - 47.4
     - 40.5
     - 0.835
     - 0.076
     - 18.9
   * - a third more drive
     - ss_cold
     - 44.3
     - 39.0
     - 0.733
     - 0.190
     - 19.2
   * - 850 um switch
     - ss_hot
     - 52.7
     - 49.3
     - 0.855
     - 0.046
     - 13.4
   * - 850 um switch
     - ss_cold
     - 49.9
     - 47.2
     - 0.751
     - 0.163
     - 13.7

None of the three meets 40 ps at the slow corners. A third more drive takes 11 % off the
rise for 23 % more driver power. The rise gains less than the drive, which points to the
part of the time constant that the chain does not set, such as the switch's own gate
resistance (35 ohm per instance in the PSP card). The
gate's high level at ss_cold is 5 mV short of Vth + 0.75 V.

Switch width
------------

``make switch-widths`` runs the core and drive benches at ss_hot and code 7 on the
schematic with the committed 1000 um switch and with 850 um, whose drv_last, Cc and
drv_pre's last stage are scaled with it.

.. list-table::
   :header-rows: 1

   * - Switch
     - Output power (dBm)
     - PAE (%)
     - Drain peak (V)
     - switch_isat
     - Supply (mW)
     - Driver (mW)
     - Rise (ps)
     - Fall (ps)
   * - 1000 um
     - 8.64
     - 21.8
     - 2.160
     - 1.41
     - 33.1
     - 15.4
     - 53.3
     - 50.0
   * - 850 um
     - 8.34
     - 22.4
     - 2.135
     - 1.36
     - 30.1
     - 13.4
     - 52.7
     - 49.3

The switch stays at 1000 um. The 850 um switch saves 2 mW of driver power and gains
0.6 % of PAE, but loses 0.3 dB of output power and some of the current margin, and both
of those are already short at ss_hot. Its edges are no faster, because the chain shrinks
with it.

Real-number model
-----------------

model/renvar_model.sv is a timed SystemVerilog model of the analog macro (Icarus,
``-g2012``, 1 ns/1 ps). The logic benches and the calibration check run renvar_cal
against it in place of the transistors. Its parameters are measured on the drawn blocks
at each corner by the model bench and read from a file by its ``load`` task.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - rf_in
     - input logic
     - 2.4 GHz clock. The stage runs only while it toggles, and two periods without an
       edge stop it
   * - rf_out
     - output real
     - output amplitude at the 50 ohm load (V peak)
   * - vdd_pa, vdd_drv, vdd_aux
     - input real
     - supplies (V)
   * - pd
     - input logic
     - power-down, active high. An unknown level counts as power-down
   * - code[3:0]
     - input logic
     - bank code
   * - det_rst, ref_sel, cmp_clk
     - input logic
     - detector controls, as renvar_cal drives them
   * - cmp_out
     - output logic
     - comparator decision
   * - drain_peak
     - output real
     - drain peak envelope (V)
   * - p_pa_mw, p_drv_mw, p_aux_mw, pout_mw
     - output real
     - supply powers and output power (mW)

Equations
~~~~~~~~~

The points of the parameter file hold the drain peak, the output power and the three
supply powers at a few codes, at the corner's supply V0. Between points every figure is
linear in the code. At the port supplies V:

- drain peak = V_pa · peak(code) / V0
- output power (dBm) = pout(code) + 20 log10(V_pa / V0), and rf_out is its amplitude
- p_pa and p_drv scale with (V / V0)², p_aux with V / V0
- PAE = (pout − pin) / (p_pa + p_drv + p_aux)

After pd falls the drain stays at vdd_pa for wake_delay_ns, then the envelope rises to its
settled peak with the time constant wake_tau_ns. A code change moves the envelope to the
new code's peak with code_tau_ns. det_rst high clears the hold to 0 V, and after det_rst
falls the hold approaches the largest envelope since then with hold_tau_ns. At a rising
cmp_clk the decision is hold > vdd_aux · trip_vdd, or vdd_aux · trip_low_vdd while ref_sel
is high. It reaches cmp_out cmp_delay_ns later, and cmp_out keeps the previous decision
until then. An unknown code during the acquisition gives an unknown decision. While pd is
high there is no RF, the hold is cleared, cmp_out is low and the powers are their
power-down values. The state advances every 50 ps and at every input event, with exact
exponentials over each interval.

The three time constants are chosen so that the model comes within 0.1 LSB of its settled
value (the hold from 0 V, at the drain's scale) when the transistors do, or within the
drain peak's own spread over its window where that is larger. The envelope after pd falls
has a fast rise and then a slow tail from the gate's DC level, so a 63 % time would put the
model's settling far too early. The trip levels are read at the strobe after the
acquisition cycle of renvar_cal, so they hold the follower's dynamic error at that timing.

Parameter file
~~~~~~~~~~~~~~

One file per corner, one item per line, ``#`` for comments. An unknown or repeated key, a
missing required key, a garbled number, fewer than three points, points out of order or
without codes 0 and 15 stop the simulation with ``$fatal``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning, and how the model bench measures it
   * - vdd, temp
     - the corner's supply (V) and temperature (C)
   * - point
     - code, drain peak (V), output power (dBm), p_pa, p_drv, p_aux (mW): the mean of the
       period peaks and the averages over the last 20 ns of the code's step
   * - pin_mw
     - RF input power from the 50 ohm source
   * - trip_vdd
     - drain peak over VDD at which hold less reference is zero at the strobe, ref_sel low,
       between the two codes around it as in the det bench, or extrapolated from the two
       nearest codes
   * - trip_low_vdd
     - the same with ref_sel high, extrapolated from the presence step along the slope of
       the three codes with the lowest peaks
   * - lsb_vdd
     - drain peak step per code on the segment of the crossing, over VDD (for reports)
   * - cmp_delay_ns
     - slowest time from cmp_clk at the macro to cmp_out at half the supply, over the
       strobes that change cmp_out
   * - hold_tau_ns, wake_delay_ns, wake_tau_ns, code_tau_ns
     - as above. The wake delay runs from pd to the envelope's rise through 5 % of its
       swing, after the kick that the bank's return gives the drain
   * - p_pa_pd_mw, p_drv_pd_mw, p_aux_pd_mw
     - optional, zero when absent. The model bench does not measure them, because the
       power-down current is the pdown bench's row

Model bench
~~~~~~~~~~~

``bench/model_bench.py`` is the command bench ``model`` of signoff/renvar.toml. It writes
its own decks around the renvar macro with pa_switch, pa_bank and drv_last extracted and
the other blocks from their schematics, with the same sources and loads as the det bench
(reltol 2e-3, trtol 10, one thread). The stepped run releases pd at 2 ns at code 15 and
settles for 100 ns, during which the detector runs a strobe under det_rst and a presence
step with ref_sel high. Then each of the codes 15, 12, 8, 4, 2 and 0 gets one detector
step of three 10 ns cycles, as renvar_cal drives it. The bench writes the parameter file,
runs renvar_cal with the model in Icarus through a calibration (reset, start, pd released,
100 MHz clock), and then simulates the transistors at the calibrated code in a held run
(100 ns after pd falls, 10 ns window).

The crossing code is where the model's drain peak crosses 2.2 VDD, interpolated between
the two codes that straddle it (bench/model_cal.sv), and the bench stops when no two codes
straddle it. code_error_lsb is the calibrated code less the crossing code. When a
calibration ends with done low or cal_err high it gives no code: renvar_cal holds code 15,
the other figures are taken there, and code_error_lsb is scored at the code of the range
farthest from the crossing (code 15 or code 0), at least 7.5 LSB away, so that cal_code
fails with a figure.
pout_error_db is the model's output power at the calibrated code, from its pout_mw output
after the code has settled, less the held run's.

Results
~~~~~~~

``make model-params`` runs the model bench at the four corners with the drawn blocks
extracted and copies each run's parameter file to model/params/CORNER.txt, whose comment
lines name the revision and the run. The table gives the figures that the same runs
printed. CPU time is that of the bench's own process and its ngspice and Icarus runs, on
one thread each, with two corners run at a time beside other ngspice runs.

.. list-table::
   :header-rows: 1

   * - Figure (make model-params, extracted)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Calibrated code on the model (done high)
     - 6
     - 2
     - 5
     - 11
     -
   * - Crossing code of the model
     - 6.07
     - 1.54
     - 4.52
     - 11.36
     -
   * - code_error_lsb (cal_code)
     - -0.07
     - +0.46
     - +0.48
     - -0.36
     - within 1
   * - Model output power at that code (dBm)
     - 10.41
     - 8.914
     - 9.470
     - 11.57
     -
   * - Transistors, held run at that code (dBm)
     - 10.42
     - 8.926
     - 9.451
     - 11.57
     -
   * - pout_error_db (model_pout)
     - -0.012
     - -0.012
     - +0.020
     - -0.003
     - within 1
   * - trip_vdd
     - 2.210
     - 2.219
     - 2.191
     - 2.208
     -
   * - Trip less 2.2 VDD (LSB of lsb_vdd)
     - +0.29
     - +0.33
     - -0.26
     - +0.31
     -
   * - trip_low_vdd (extrapolated)
     - 1.328
     - 1.222
     - 1.301
     - 1.376
     -
   * - CPU time (s)
     - 135
     - 123
     - 134
     - 159
     - 180
   * - of which the stepped run and the held run (s)
     - 93 and 42
     - 84 and 38
     - 92 and 41
     - 108 and 49
     -

The figures are of ``make model-params`` on revision 55e1767 (the circuit of 4cab2d5,
pa_core drawn and extracted, feed 3.0 nH), two corners at a time beside other ngspice
runs. Every corner's trip now lies between two stepped codes, so no trip is extrapolated
(trip_extrapolated_mv 0 at every corner). The model ends at codes 6, 2, 5 and 11, each the
first code above its crossing, while the top bench on transistors ends at 7, 2, 6 and 12
(doc/failures.rst, "Calibration one code above the det bench's crossing"). The presence
level is extrapolated about 1 V of drain peak below the stepped codes along a straight
line, so trip_low_vdd is an estimate. It lies well below every drain peak at every corner,
which is all that the presence step needs.

The held run's drain peak at the calibrated code differs from the stepped run's by -6 to
+10 mV over the corners (2.644 against 2.643 V at tt, 2.358 against 2.348 V at ss_hot).
After a step of several codes the drain peak has a slow part, and the stepped run reads
each code 10 to 20 ns after its step, as renvar_cal's search does. The model's points
therefore describe the search. The output power differs by at most 0.02 dB.

Agreement over every code
~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-interp`` runs the bench with every code stepped from 15 down to 0 at tt
(bench/model_interp.toml, bench ``model_direct``, extracted), takes the codes of the model
bench out of the same run and interpolates between them as the model does. It then runs
the model at every code in Icarus on those points and compares the two sweeps' CPU times.
Last, it compares model/params/tt.txt with the same run's every code and writes
model/records/model_interp.csv.

.. list-table::
   :header-rows: 1

   * - Figure (make model-interp, tt, extracted)
     - Value
     - Target
   * - Largest drain peak error of the interpolation, same run
     - 9.3 mV (code 5)
     - 10 mV
   * - Largest output power error of the interpolation, same run
     - 0.012 dB
     - 0.2 dB
   * - model/params/tt.txt against the every-code run, drain peak
     - 10.8 mV (code 3)
     - 10 mV
   * - model/params/tt.txt against the every-code run, output power
     - 0.017 dB
     - 0.2 dB
   * - CPU time of the 16-code sweep, transistors
     - 186 s
     -
   * - CPU time of the 16-code sweep, model in Icarus
     - 0.55 s
     -
   * - Ratio
     - 336
     -

The figures are of ``make model-interp`` on revision 55e1767 (the circuit of 4cab2d5,
pa_core drawn and extracted). The largest difference between the recorded file and the
every-code run is at code 3, which the model interpolates between codes 2 and 4. 5.0 mV
of it is the interpolation (the same run's interpolated code 3 lies 5.0 mV under its direct
one) and 5.7 mV the difference between the two runs' points: the model bench reaches each
of its codes from another code of its own sequence and the every-code run from the code
above, and the slow part of the drain's settling lags a larger step further. This
comparison misses 10 mV by 0.8 mV and is listed in signoff/pending. The interpolation
itself, within one run, stays within 9.3 mV. The model's 16-code sweep in Icarus holds each code for
24 ns after a 300 ns wake, so it simulates more time than the transistor sweep (100 ns
and then 24 ns a code).

``make model-sweep`` runs the model at every code at the four corners from
model/params and writes model/records/model_sweep.csv, and writes the transistor points
that the same files hold to model/records/transistor_sweep.csv (view extracted).
