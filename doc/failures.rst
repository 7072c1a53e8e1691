Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt
unless a note says otherwise.

Linear switch model overstated the output power
-----------------------------------------------

The first sizing, with the switch as its small-signal on resistance (4200 ohm um at the
gate's high level), predicted 16 mW into 50 ohm at 51 % drain efficiency. The same values
on transistors, with an ideal gate pulse, gave 6 mW at 34 %. The drain never fell below
0.32 V while the switch was on. The hv device's drift region makes its resistance in the
switching cycle about twice the small-signal figure (fitted value 8960 ohm um), and its
output capacitance at low drain voltage is larger than at 1.2 V. The model's switch
figures are now fitted to a transistor sweep of the stage over the code (see
doc/model.rst), and the switch width is set on transistors.

Wider switch lowered the output power
-------------------------------------

At 1.2 mm and 2 mm the output power fell, because the added output capacitance made the
switching harder while the on resistance gained little. The stage sweep at 500, 700, 1100
and 1500 um put the best output power at the drain-peak target between 600 and 800 um.
The switch is 700 um.

Gate bias at Vth + 0.15 V starved the switch
--------------------------------------------

With the gate's DC level at Vth + 0.15 V the gate's high level was Vth + 0.65 V, and the
stage gave 7.8 mW at tt and 5.0 mW (7.0 dBm) at ss_hot. Raising the DC level to about
Vth + 0.45 V (the threshold taken at 100 nA/um) lengthens the conduction and lowers the
on resistance, for 8.5 mW at tt and 6.0 mW at ss_hot. The gate's low level is then near
the threshold, where the switch's subthreshold current (tens of uA) costs nothing that
can be measured. gate_bias is set for that level.

The bank that fits at code 7 cannot make a 0.03 VDD step
--------------------------------------------------------

Each bank unit is in series with its own switch, sized for a unit Q of 20 at ss_cold.
The off switch's drain capacitance keeps about half of the unit in circuit, so the bank
adds a large fixed capacitance. At the operating point where the peak is 2.2 VDD at
code 7, the shunt left over after the switch holds only units of 73 fF, which move the
peak by 0.02 VDD a code. The sizing script reports this shortfall. The detector's error
budget in LSB tightens by the same ratio.

Driver chain stalled at ss_cold
-------------------------------

With 2 um nmos in the NOR at the chain's input, its output did not finish a swing in half
an RF period at ss_cold, and the chain's duty drifted to about 0.78. The NOR's nmos are
4 um.

Gate bias leaked through its mirror in power-down
-------------------------------------------------

gate_bias's two bias units leak about 24 nA each at ff, 1.32 V and 85 C, and the 15 to 1
mirror multiplied that to 0.70 uA at vgb. An hv nmos now opens the units from the mirror
in power-down, for 0.033 uA.

Gate bias woke slowly
---------------------

With the mirror at L 0.5 um its gate node slewed slowly after power-down, and the gate's
DC level took 88 ns to settle at ss_cold. At L 0.3 um it takes 82 ns.

Driver-off buffer sized for the wrong load
------------------------------------------

dig_if's drv_off inverter (4 um pmos) was sized for about 1 pF, while the 8000 um hv pmos
header of the driver chain presents about 15 pF. Its edge added directly to the driver's
start and stop. drv_off now comes through a taper of three inverters ending in 48 um and
24 um.

Wrong edge figure in the drive bench
------------------------------------

Taking the gate's maximum and minimum as its levels gave falls of 160 ps, because spikes
coupled from the drain moved the 10 % point. The drive bench takes the levels as the means
of the top and bottom quarters of the swing.

Simulation ran twice in batch mode
----------------------------------

A ``tran`` command inside ``.control`` in a deck that also carried the analysis ran the
simulation twice in batch ngspice, and the second pass failed every measure that used a
parameter. The decks keep ``.tran`` outside ``.control`` and call ``run``.

Whole-circuit bench over its CPU budget
---------------------------------------

The top bench first took over 8 minutes of CPU for 580 ns with reltol 1e-4 and a 4 ps
step limit. With reltol 2e-3, a 10 ps limit and the run cut to 480 ns it takes under
5 minutes. On the core bench at tt the output power moved by 0.03 dB, the drain
efficiency by 0.1 % and the drain peak by 17 mV between the two settings.

Detector hold followed a fraction of the drain
----------------------------------------------

In the first cut the hold rose only 0.24 V per volt of drain peak against a tap ratio of
0.4 in the whole circuit at tt, and the calibration ended at code 0 with the peak at
2.77 V. The 2 um by 1 um follower charged the hold only near the real drain's sharp peak
and did not finish acquiring within its cycle, while the discharge pulled the hold down
again. The follower is now 8 um by 0.25 um, strong for its gate load, and its 2.5 uA
discharge lets it acquire fully within one 10 ns cycle onto a switched hold capacitor.
The hold now follows the tap with a slope of 0.65 to 0.71 (det bench, schematic), which
is still short of the 0.8 aimed at.

Discharge ran through the strobe
--------------------------------

The first cut's discharge sources on the hold and on the replica were always on, so the
hold fell as a sawtooth between drain peaks, by Ib T / Ch or about 6.9 mV per RF period
at 1 uA and 60 fF (estimate). One LSB at the hold is 8 to 11 mV, and the strobe's phase
against rf_in is arbitrary, so the decision moved by up to a code from strobe to strobe.
Both discharges are now steered to vdd_aux at the strobe, and the hold switch opens with
them. The det bench prints the hold's change over the strobe cycle as hold_droop_lsb.

Replica at the follower's density drifted with temperature
----------------------------------------------------------

The follower's dynamic error in weak inversion grows with temperature (about 63, 77 and
88 mV at the tap at -40, 27 and 85 C, estimated). A replica at the follower's own current
density cancels only its static Vgs, so with the ladder set at tt the trip was estimated
at -35 mV at the drain at ss_cold and +28 mV at ss_hot, 1 to 1.5 LSB. The replica runs at
a higher current density, so that its extra Vgs, n Vt ln(ratio), rises with temperature
as the follower's error does.

Replica at ten times the density overcorrected
----------------------------------------------

The replica was first planned at ten times the follower's current density. That
overcorrected the drift, so ss_hot tripped low against ss_cold. Five times balanced
ss_hot against ss_cold best. Six times, used before the stage was resized, was set back
to five on the resized stage. Headroom was not the reason for either change. No figures
of the ten-times run were kept.

Five-harmonic fixture hid a two-code error
------------------------------------------

The det bench once drove the detector with the first five harmonics of the stage's drain
at code 7 and tt, through an ideal source. It showed a trip error of -0.015 LSB, while on
the real drain at tt the comparator input was +2.1 mV at code 1 and -3.1 mV at code 2.
The trip then sat at 2.70 V (2.25 VDD), and calibration ended at code 2 where the
transistors cross 2.2 VDD at code 4 (det bench and whole-circuit bench of that revision,
schematic). The fixture had neither the higher harmonics that
sharpen the peak nor their change with the code. The det bench now runs the detector on
pa_core's own drain, with the output network, at all 16 codes, and reads the LSB from the
same run.

Follower's gate load moved the tap at the cap corners
-----------------------------------------------------

The divider's cap_cmim plates move by 10 % at the wcs and bcs cap corners, while the
follower's gate and the other fixed capacitance on the tap do not. With Ctop at 100 fF
that fixed share raised the tap ratio at wcs and lowered it at bcs, and the det bench
read -0.658 LSB at ss_cold and +0.527 LSB at ff_cold (det bench on revision
b89587d, schematic). The divider is now three times larger (Ctop 302 fF, Cbot 436 fF,
Rtop 20 kOhm, Rbot 13.3 kOhm, foot switch 120 um) with the same ratio and time constant,
and its capacitive ratio matched to the resistive one. The fixed share is a third of what
it was. The drain carries about 120 fF more, 0.6 Ctop in place of 0.6 of 100 fF, a fixed
share that the bank's sizing absorbs. The resistive leg draws 36 uA from the drain's mean
of VDD in place of 12 uA. The ladder's vref was raised from 0.830 to 0.843 VDD for the
higher ratio at the trip. The det bench then reads +0.149, +0.312, -0.408 and +0.279 LSB
at tt, ss_hot, ss_cold and ff_cold (make det-corners, schematic), a trip between -0.0104
and +0.0106 VDD about 2.2 VDD. The ladder centres that span in VDD rather than in LSB,
because the bank's step will change.

Isolated follower left the hold slope short
-------------------------------------------

The hold follows the tap with a slope of 0.65 to 0.71 over the codes within 3 of the
crossing, against 0.8 aimed at. With the peak follower and its replica each in an
isolbox, body on source, the slope rose only from 0.686 to 0.706 at tt and from 0.701 to
0.715 at ss_cold (make det-attempt-isolated, schematic). The body effect is therefore not
what limits it. The follower's dynamic error changes with the drain's peak shape, which
the code itself changes, and that takes the rest. With the ladder left as it was, the
same run read a trip error of +0.605 LSB at tt and -0.169 LSB at ss_cold, and the
isolboxes were not kept.

Hold ripple and slow acquisition in the detector
------------------------------------------------

The follower's gate-source coupling put about 40 mV of 2.4 GHz ripple on the hold, so the
decision depended on where the comparator resolved (1.3 LSB spread). 65 kOhm rppd filters
now sit between the hold and reference and the comparator. With 125 fF on the hold the
follower was 14 mV short at the strobe at ss_hot, so the hold is 60 fF with a weak reset.

Calibration never started in the whole-circuit bench
----------------------------------------------------

With rst_n released before the first rising edge of the calibration clock, renvar_cal
came out of reset with its state still unknown in the co-simulation, so start was never
taken and the code stayed at 15. The top bench now holds rst_n low over the first clock
edge and releases it at 9 ns.

Extracted switch simulated finger by finger
-------------------------------------------

The extracted pa_switch first entered the top bench as 100 single-finger devices. The hv
nmos card adds its 35 ohm gate offset (RGO) to every instance, so the switch's gate
resistance fell to 0.65 ohm against 4.08 ohm on the schematic, which flattered the gate
edges, and the bench took 10 min 50 s of CPU. layout/merge_fingers.py now merges the
fingers of each drawn device into the schematic's instance, with the junction areas and
perimeters summed and every extracted parasitic kept. The merged switch shows 3.55 ohm
and 1.78 pF at tt (bench/switch.sp), and the top bench took 6 min 19 s.

Late windows written with repeated times
----------------------------------------

ngspice's ``wrdata`` writes six significant digits by default, so time points 10 ps apart
late in the run were written with the same time, and the figure script rejected the
window as not increasing. Every deck sets ``option numdgt=12``.

Whole-circuit bench over its CPU budget with the extracted core
---------------------------------------------------------------

With the switch and the last driver stage extracted, the top bench took 6 min 27 s of CPU
at tt (451 ns, reltol 2e-3), against its budget of 6 minutes. reltol is now 3e-3, which
moved the output power, PAE and drain peak at tt by 0.004 dB, 0.02 % and 1 mV, and the
wake window now starts 20 ns after pd falls in place of 45 ns, so the run ends at 423 ns.

A first cut of the shorter run read its transmit window 10 ns after done rose at tt
(305 ns). At ff_cold the verify step read high once, so the code was raised by one and
verified again, done rose 30 ns later, and the run printed no transmit figure. The read
time stays at 338 ns, after the latest done that a retried verify gives.

Last gate edge read before the gate had settled
-----------------------------------------------

The edge bench of drv_last first read its window from 80 to 100 ns, before the gate's DC
level had settled through Rb and Cc, and gave 47.3 ps at tt and 63.4 ps at ss_hot,
extracted. It now reads 150 to 170 ns, as the core and drive benches do, and gives
37.4 ps at tt, 52.4 ps at ss_hot, 49.5 ps at ss_cold and 25.2 ps at ff_cold with the
three drawn blocks extracted (``signoff sim signoff/drv_last.toml edge``), in line with the
drive bench. The slow corners still miss 40 ps (next note).

Stage targets lost their configuration
--------------------------------------

bench/outside.mk defines ``SIM`` with ``=`` and no configuration, and it is included
after model/stage.mk, so every stage target ran ``signoff sim`` without
signoff/renvar.toml. The stage targets now use ``STAGE_SIM``.

Bank unit Q against the crossing's range
----------------------------------------

The bank switch is an sg13_hv_nmos whose gate sees only VDD, so at ss_hot (1.08 V, 85 C)
its on resistance is about 2.5 times the typical value. A unit Q of 20 at ss_hot needs
about 2.9 um of switch per fF of unit (Q 21.2 with 300 um on 105 fF, bank alone on the
schematic, ``make bank-q-attempts``), and at that ratio an off unit keeps over half of its
capacitance. The step then shrinks and the capacitance at code 0 grows, and tuning it out
with a smaller feed inductor spreads the crossings over more codes than the bank has (150
fF units on 432 um switches with a 2.33 nH feed, in the note on ss_hot below the range).
The bank is therefore sized for the crossings' range, with 1.2 um per fF, and the unit Q
is listed as unmet. Drawn and extracted, with the computed return, via stacks and risers,
the bank at code 15 has a Q of 17.2 at tt, 8.81 at ss_hot, 11.9 at ss_cold and 32.8 at
ff_cold (``signoff run signoff/pa_bank.toml``). A gate drive for the bank switches above
VDD would remove the conflict.

Gate edges slow at the slow corners
-----------------------------------

With the drawn drv_last (pmos 600 um, nmos 260 um) the switch gate rises in 53 ps at
ss_hot and 50 ps at ss_cold, against 39 ps at tt. A third more drive in the chain gains
only 11 % (make drive-attempts), and a larger chain would take the typical supply past its 50 mW limit, so the edges stay listed as unmet. The
gate bias that holds the switch's on resistance, rather than a faster edge, is the
remaining lever.

Late-conduction fit failed at tt with the extracted core
--------------------------------------------------------

The core bench fits the switch's gate-source capacitance on the rising gate samples more
than 50 mV below Vth, where the channel is off. With the extracted core at tt the gate's
low level sits only 10 mV below Vth, too few samples were left, and the figure script
failed, which voided every figure of the run. The fit now takes the samples more than
20 mV below Vth. On the runs that had enough samples at both margins the late loss moved
by at most 0.006 mW (ss_hot, ff_cold; the core bench's figure script rerun on the
extracted runs of ``signoff sim signoff/renvar.toml core``).

Calibrated code at tt depends on the simulator's tolerance
----------------------------------------------------------

At tt the top bench ends at code 7 at its own reltol of 3e-3 and at code 6 at 1e-4, both
with done high and cal_err low (make outside-reltol on revision f5b51bf, schematic). The
other three project corners give the same code at both tolerances. One decision at tt,
in the search or in the verify step, lies closer to the comparator's threshold than the
simulator resolves at 3e-3. The top bench does not save the comparator's inputs, so the
step and its margin are not known. The bench's reltol stays at 3e-3 for its CPU budget,
so its code at tt can be one off. The case is open in signoff/pending.

Switch never turns off at ff_hot_lv
-----------------------------------

At ff, 85 C and 1.08 V the switch's threshold falls to 0.46 V, while gate_bias holds the
gate's DC level at 0.97 V and the gate swings from 0.53 V to 1.41 V. The low plateau lies
73 mV above Vth, and the core bench's figure script stops because the gate never crosses
Vth (make outside-crossings on revision f5b51bf, schematic). The gate's DC level does not
follow the switch's threshold down at this crossing, where it stands 0.51 V above Vth
against 0.42 V at ss_cold_hv. The gate bias that now holds its replica at a fixed density
puts the low plateau 35 mV under Vth there (0.425 V against 0.461 V, ``make gate-drive``,
extracted core). The core bench was not rerun at this crossing, so its row stays open in
signoff/pending.

Detector trips high at the hot crossings with fast passives
-----------------------------------------------------------

At ff_hot_lv the detector trips at 2.226 VDD, +0.876 LSB (LSB 32.2 mV), and at ss_hot_bcs
at 2.228 VDD, +0.754 LSB (LSB 39.7 mV), with hold slopes of 0.635 and 0.634, the lowest of
the crossings (make outside-crossings on revision f5b51bf, schematic). The likely causes are the follower's dynamic error, which grows
with temperature, and the bcs passives, which lower the divider's ratio against the fixed
capacitance on the tap. Both move the trip up at the drain, and no run separates them. The ladder is centred on the project's corners, where the det bench reads
at most +0.34 LSB. The case is open in signoff/pending.

Gate level settles late at ss_cold_hv
-------------------------------------

At ss_cold_hv the switch gate's DC level reaches 5 mV of its final value 102.1 ns after pd
falls, against the 100 ns of the 10-cycle wait (make outside-crossings on revision
f5b51bf, schematic). The gate bias mirror and the coupling network wake slowest at slow
and cold. With the follower loop and its wake boost the level settles in 35.8 ns there and
in 30 to 78 ns at the four corners (``make gate-drive``, extracted core), and gate_settle
is now a row of signoff/renvar.toml.

Bank lead on wake short at ss_hot_bcs
-------------------------------------

At ss_hot_bcs the last bank gate reaches its code 4.37 ns ahead of drv_off starting to
fall, against 5 ns (make outside-crossings on revision f5b51bf, schematic). dig_if's pd
delay is an rppd and cap_cmim RC, which is shortest with bcs passives, while the slow,
hot transistors at 1.08 V slow the bank gates. A longer RC would also delay the driver's
start after pd at every corner, so it was not changed without rerunning the settling and
wake rows. The case is open in signoff/pending.

Switch margin short at the calibrated code at ff_cold
-----------------------------------------------------

The row switch_isat is taken at code 7, where ff_cold gives 1.52. At ff_cold the
calibration ends near code 13, where the core bench gives 1.373 (make outside-sweep on
revision f5b51bf, schematic), and the margin falls with every code from 8 up. The switch's
peak current rises from 114 mA at code 7 to 127 mA at code 13 with the larger bank
capacitance, while its saturation current at the gate's high level stays at 174 mA. The case is open in signoff/pending.

Bank switches with an odd finger count failed LVS
-------------------------------------------------

The bank's layout script draws each switch's strips for an even number of fingers. Drawn
with the schematic's 23 fingers of 9 um, the last strip of every switch joined vss, and
LVS found 19 devices against 4 and the switch nodes shorted to vss (``make
build/merged/pa_bank.spice``). The switches were redrawn with 24 fingers of 8.625 um in
both the schematic and the script, and LVS matched. The script stops on an odd count,
and today's 128 um switches are 16 fingers of 8 um.

Model hold counted the detector's acquisition twice
---------------------------------------------------

The first model bench run at tt took hold_tau_ns as the 63 % time of the hold after
det_rst falls (4.65 ns). The trip is read at the strobe, so it already holds whatever
the follower has not acquired by then, and the model's hold reached only 88 % of the
drain peak within its 10 ns acquisition. renvar_cal then calibrated the model to code 0
against a crossing at code 4 (code_error_lsb −4, extracted blocks). The three time
constants are now chosen so that the model comes within 0.1 LSB when the transistors do,
which gives 1.39 ns for the hold at tt, and the calibration ends at the crossing.

Wake delay read from the bank's kick at ff_cold
-----------------------------------------------

At ff_cold the bank's return to its code as pd falls kicks the drain by 75 mV for a few
periods, which is 5 % of the settled swing, so the wake delay read 2.1 ns against about
11 ns of the real rise. The delay is now the last rise through 5 % before the envelope
passes half its swing.

Code settling never reached 0.1 LSB at ff_cold
----------------------------------------------

After the step from code 2 to code 0 at ff_cold the drain peak still drifts by 8 mV over
the code's window, more than 0.1 LSB (2.3 mV), and the model bench stopped with no
parameter file. The settling band is now 0.1 LSB or the peak's own spread over its
window, whichever is larger. A run of every code had no change of two steps for the same
measure, which now takes changes of half a step.

Model bench over its CPU budget at ff_cold
------------------------------------------

With 30 ns detector steps and 20 ns windows the model bench took 207 s of CPU at ff_cold
against 180 s (``signoff sim signoff/renvar.toml model``, extracted blocks), 150 s of it
in the stepped run and 56 s in the held run. trtol 10 in place of the default 7 took a
fifth off and moved the drain peaks by at most 3 mV, the output power by 0.02 dB and the
trip by 0.05 LSB at tt and ff_cold, but the same run took 180 s with three other runs on
the machine. The code steps now end 4 ns after the strobe, where renvar_cal keeps
cmp_clk high for 10 ns. The figures are read at the strobe's edge, so the strobe's length
does not enter them.

Model bench stopped on the swapped divider
------------------------------------------

With Ctop and Cbot of the divider swapped (tests/faults/swapped_divider.patch) the detector
reads high at every step, and the bench extrapolated its levels from steps that never
cross: the presence level came out negative at tt, which the model rejects, and the
saturated hold at ff_cold stopped the bench. The fault check counts a run without a figure
as no catch. A detector that reads high at every step now gets its level one step below
the lowest drain peak, so the broken circuit still gives figures. On a patched copy at tt
the calibration then ends at code 15 with cal_err high, 11 LSB from the crossing
(``signoff sim signoff/renvar.toml model --corner tt``, extracted).

Driver rail held above the supply in power-down
-----------------------------------------------

At ff_cold the driver chain's rail rose to 1.383 V, 63 mV above vdd_drv, within 3 ns
after pd rose and stayed there through the power-down, while vdd_drv took 2.1 mA back.
The 12 mm hv pmos header turns off as drv_off rises, and its channel charge and
gate-to-drain overlap charge land on vrail, which floats on its decoupling once the header
is off. Every lv device of the chain then held 1.38 V for as long as the power-down
lasted. A 4 um lv nmos in drv_pre now pulls vrail to vss while drv_off is high. On a
240 ns run at code 11 (pd falls at 20 ns, rises at 150 ns) vrail peaks at 1.353 V during
the turn-off and reaches vss within 50 ns, and the power-down current at 1.32 V and 85 C
is unchanged at 1.53 uA (``signoff sim signoff/renvar.toml pdown --corner ff_cold``,
schematic). The top bench prints the rail's highest level over the whole run as
vrail_max_v (row driver_rail, at most 1.386 V). The chain's rail starts from vss at every
wake, as it already did after a long power-down.

Drawn core calibrates low at tt
-------------------------------

With pa_core drawn and extracted as one cell, the top bench at tt calibrates to code 2
(10.51 dBm, 24.59 % PAE, drain peak 2.65 V, ``signoff sim signoff/renvar.toml top --corner
tt``, extracted core), where earlier revisions calibrated to codes 4 to 5. The same bench
with the three leaves extracted one by one, as before, also ends at code 2 (10.51 dBm,
24.56 %), so the routes of pa_core do not cause it. The switch's TopMetal1 straps add
wiring capacitance at the drain (148 fF from the drain to the source strap), so fewer bank
units are needed to reach the reference crossing. The bank's offset and step must be
centred again on the drawn core, with every corner's crossing inside codes 1 to 14.

The fix is the feed inductor. The core bench at ss_hot (``signoff sim signoff/renvar.toml
core --corner ss_hot --at code=1,7`` on commit 3954d04 with spice/outnet.sp edited, one
copy of the project for each value) gave the drain peak at codes 1 and 7 and the output
power at code 1:

.. list-table::
   :header-rows: 1

   * - Lf (nH)
     - Drain peak, code 1 (V)
     - Drain peak, code 7 (V)
     - Output power, code 1 (dBm)
   * - 3.5
     - 2.323
     - 2.095
     - 8.96
   * - 3.3
     - 2.360
     - 2.123
     - 9.01
   * - 3.1
     - 2.404
     - 2.155
     - 9.06
   * - 2.9
     - 2.449
     - 2.190
     - 9.11

3.0 nH puts ss_hot's 2.2 VDD crossing (2.376 V) above code 1 with room, and the det bench
on the drawn core then gives crossings of 5.79, 1.49, 4.84 and 11.11 at tt, ss_hot,
ss_cold and ff_cold (``make centring``, model/records/bank_centring_det.csv). The top
bench at tt calibrates to code 7.

Whole-circuit bench over its CPU budget
---------------------------------------

The top bench at tt took 644.7 s of user time with pa_core extracted as one cell and
646.5 s with the three leaves extracted one by one (``/usr/bin/time`` around ``signoff sim
... top --corner tt --samples 0 -j 1``, both runs side by side on the same machine),
against the budget of 6 minutes and the 5 min 30 s measured on an earlier revision. The
drawn core therefore costs no time of its own. On commit 3fe981b the same command took
378.6 s at tt, 278.6 s at ss_hot, 316.0 s at ss_cold and 463.7 s at ff_cold, with seven
other single-thread ngspice runs on the machine's eight cores, and the core bench at tt
took 157 to 180 s on commits c34fd65 (before the drawn core and the new gate bias),
2f9f065, 736aa74 and 4cab2d5 side by side. The earlier 644.7 s therefore came from the
machine's load and not from the circuit. ``signoff sim`` without ``--samples 0`` also runs
the top bench's 16 mismatch samples, eight at a time, which a recorded target must not do
beside other runs. The top bench at tt and ff_cold stays over the 6 minutes
(signoff/pending, top_cpu_time).

gate_bias's feed ran in triode
------------------------------

The first gate_bias mirrored the bias current 38.6 times into a diode-connected hv replica
of the switch. The replica's Vgs put vgb within about 75 mV of vdd_aux, so the lv pmos
that fed it had 74 to 144 mV across it against a Vdsat of 160 to 215 mV at ss_cold, ss_hot
and tt. vgb then followed the rail rather than the threshold. The replica's density spanned
14 to 45 uA/um over the corners and the supply, the gate's low level sat 73 mV above the
switch's threshold at ff, 85 C and 1.08 V, and the block drew 0.85 mW at tt (figures of
the review of the extracted core). A diode-connected replica cannot leave its feed 100 mV
of margin when vgb must reach 1.03 V on a 1.08 V rail, so the replica's gate and drain are
now split: the pmos feeds the replica's drain, and a pmos follower from that drain holds
vgb one Vsg higher. The feed current is the difference of two rppd-fed diode currents, one
lv and one hv, from one header, in which vdd_aux cancels to first order.

Load step hid the loop's damping
--------------------------------

The first step test put 50 uA into vgb and read the overshoot of vgb over its settled
shift. It printed 104 to 186 % at every corner (``signoff sim signoff/renvar.toml biasop``
before the change), although the response fell back without ringing. The spike is the
charge that lands on vgb's capacitance before the follower answers, so the figure said
nothing about the loop's phase margin. The bench now takes 5 uA from the replica's drain,
which steps the loop's own set point by about 10 mV, and gate_bias_loop reads the rebound
after the first dip as a share of the dip.

gate_bias's mirror copied leakage in power-down
-----------------------------------------------

With the follower loop in place the power-down current at ff, 1.32 V and 85 C rose from
1.526 to 1.853 uA (``signoff sim signoff/renvar.toml pdown --corner ff_cold`` with the
previous and the new gate_bias, extracted core). The reference's header was off, but the
mirror diode m3 still carried the leakage of m16 and m4 copied it six times, 301 nA, into
the replica's drain, which a small nmos held at vss. In power-down pg is now pulled to
vdd_aux, the replica's drain is left to float up to vdd_aux, and the boost header m13 is
0.2 um long. The same run then gives 1.512 uA.

ss_hot below the bank's range with the core extracted
-----------------------------------------------------

With 105 fF units on 207 um switches the extracted core put the 2.2 VDD crossings at
code 3.6 at tt, 1.5 at ss_cold and 10.0 at ff_cold, and 1.6 to 1.8 codes below code 0 at
ss_hot, so ss_hot calibrated to code 0 by default and its trip error was a line continued
past the data (det bench, extracted). Each off unit kept about half of its capacitance
through its switch's junction, and the 15 off units were most of the shunt at code 0.
The crossings spread over about 0.66 pF from ss_hot to ff_cold, 11.7 steps of 56 fF.

A first try kept the unit Q near 20 at ss_hot with 150 fF units on 432 um switches and
moved the crossings up with a 2.33 nH feed inductor. The larger fixed capacitance and its
tuning by the smaller inductor spread the crossings further, to about 14 steps of 70 fF
(core bench, extracted, ss_hot code 2 at 2.265 V and ff_cold code 12 at 2.968 V), with
8.81 dBm and 22.7 % PAE at ss_hot. The fix goes the other way: the switch is 128 um per
105 fF unit, so an off unit keeps about a third of its capacitance, the step grows and
the capacitance at code 0 falls, and the feed inductor is 3.5 nH. The det bench now puts
every corner's crossing between two measured codes (model/records/bank_centring_det.csv,
``make centring``). The unit Q at ss_hot falls with the narrower switch and stays listed
as unmet.

det bench timed out at ff_cold
------------------------------

On the extracted core at ff_cold the det bench had not finished after its 10 minutes
while the machine's eight cores were busy. Its time-out in signoff/renvar.toml is now
25 minutes. The run is limited by its step count, so the figures do not depend on it.

The gate level's bench lost its load in the merge
-------------------------------------------------

bench/bias_op.sp loaded vgb with drv_last and pa_switch by their own names. Once
signoff/renvar.toml simulates pa_core from its flat extraction, which holds no leaf cell,
the bench stopped at every corner with "unknown subckt ... drv_last", and the four rows on
gate_bias could not be measured (``signoff sim signoff/renvar.toml biasop``). The bench
now loads vgb with pa_core itself, drv_last's output held low and the bank at code 0, and
gives the same feed margin, density, power and rebound as on the leaves' schematics
(0.269 to 0.783 V, 15.09 to 20.83 uA/um, 0.413 mW at tt, at most 19.6 %).

Calibration one code above the det bench's crossing
---------------------------------------------------

On the drawn core the det bench puts the 2.2 VDD crossing at codes 5.79, 1.49, 4.84 and
11.11 at tt, ss_hot, ss_cold and ff_cold (``make centring``), so a calibration that decides
each step as the det bench does would end at codes 6, 2, 5 and 12. The top bench ends at
7, 2, 6 and 12 at reltol 3e-3 and at 7, 3, 6 and 12 at reltol 1e-4 (``make
outside-reltol``, revision adc6c08), with done high and cal_err low in every run. At tt and
ss_cold the deciding code lies 0.21 and 0.16 LSB under the crossing, and at ss_hot 0.51
LSB. The det bench reaches every code from the code above it (its count runs down from 15,
one unit less each step), while the search reaches the deciding codes from lower codes,
whose drain peak is higher. A drain that has not settled within the step's first cycle
reads low on the det bench and high in the search; the model bench already shows about
10 mV of slow settling after a code step (signoff/pending, model_interp_recorded). No run
confirms the cause yet. The error lies on the side of the lower drain peak and stands in
signoff/pending as cal_code_above_det.

TopVia1 without its enclosure on pa_core's ground return
--------------------------------------------------------

The via stack that takes the ground spine up to the bank's TopMetal1 return had its
TopMetal1 painted flush with the stack's outer edge. LVS passed, and the first whole CI
run of the drawn core (``.ci/run`` on a clean clone of commit 547bed7) failed pa_core's
DRC on the kit's TV1.d rule (0.42 um enclosure of TopVia1 by TopMetal1) at three cuts
along that edge. The stack had been added after the last DRC run of pa_core. TopMetal1 now
reaches 0.6 um past the stack's outer edge, and ``signoff run signoff/pa_core.toml``
passes DRC and LVS.

The swapped-divider fault went uncaught once the code error refused a failed calibration
---------------------------------------------------------------------------------------

The model bench's code error was made to stop the bench when the calibration on the model
ended with done low or cal_err high, so that a failed calibration could not score 0 LSB.
With the planted swapped divider the model's calibration ends at code 15 with cal_err
high, so every run stopped without a figure, and the fault check, which counts a run
without a figure as no catch, failed the first whole CI run of the drawn core (``.ci/run``
on a clean clone of commit 547bed7: "no item of spec:cal_code went from pass to fail").
A failed calibration is now scored at the code of the range farthest from the model's
crossing, at least 7.5 LSB away, so cal_code fails with a figure; the bench still stops
when no two codes straddle the crossing.

Whole CI run over its 30 minutes
--------------------------------

``.ci/run`` on a clean clone with an empty HOME took 31.9 min on commit 547bed7,
32.6 min on commit fa05543 and 34.0 min on commit 280feca (green), against the 30 min
that CI aims at. The configuration of the
whole circuit takes about 28 min of it: signoff starts the top bench's 20 runs (four
corners and 16 mismatch samples at tt, 5 to 8 min of CPU each) before any other bench, so
the det bench's runs, 6 to 7 min each, start only when the top bench's last runs leave
cores free, and the planted faults' runs follow at the end. Running the four drawn
blocks' configurations beside the whole circuit's made the run longer (32.6 against
31.9 min), and listing the det bench first in signoff/renvar.toml did not change the
order in which signoff started the runs, so both were taken back. The miss stands in
signoff/pending as ci_time; the top bench's own CPU time is top_cpu_time.
