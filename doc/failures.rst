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

Detector read low on the stage's own drain
------------------------------------------

The detector was first tuned on a half-sine drain fixture. In the whole circuit at tt
its hold rose only 0.24 V per volt of drain peak against a tap ratio of 0.4, and the
calibration ended at code 0 with the peak at 2.77 V. The sharper peak of the real drain
gives the follower less time to charge. The det bench now drives the detector with the
first five harmonics of the stage's drain at code 7 and tt, and the ladder was retuned on
that shape (vref 0.808 VDD).

Hold ripple and slow acquisition in the detector
------------------------------------------------

The follower's gate-source coupling put about 40 mV of 2.4 GHz ripple on the hold, so the
decision depended on where the comparator resolved (1.3 LSB spread). 65 kOhm rppd filters
now sit between the hold and reference and the comparator. With 125 fF on the hold the
follower was 14 mV short at the strobe at ss_hot, so the hold is 60 fF with a weak reset.

Bank unit Q short at the slow corners
-------------------------------------

The drawn bank at code 15, its gates driven to VDD through 100 ohm, has a unit Q of 14.55
at ss_hot and 19.72 at ss_cold against the limit of 20 (29.33 at tt, extracted,
``signoff run signoff/pa_bank.toml``). The on-resistance of each unit's 144 um switch is
highest at the slow corners, where its gate, driven to 1.08 V, has the least overdrive.
The switch of each unit must grow to about 1.4 times its width, and the row stays in
signoff/pending until it does.

Last gate edge over its limit in the drv_last configuration
-----------------------------------------------------------

The edge bench of drv_last (``signoff run signoff/drv_last.toml``) gives a slower gate
edge of 47.3 ps at tt and 63.4 ps at ss_hot, extracted, against 40 ps. At tt the schematic
gives 43.3 ps, and the layout of the revision that drew drv_last, with the bank still a
schematic, gives 46.95 ps, so the bank's layout adds about 0.3 ps and is not the cause.
The cause is not found yet, and the row is listed in signoff/pending.

