Drawn core
==========

The switch, the bank and the last driver stage are drawn by one Magic Tcl script each
under ``layout/``, and ``layout/pa_core.tcl`` places the three built cells and draws the
routes between them (``make gds``). Each leaf has its own configuration of kind analog in
``signoff/`` with one row on the block alone, and so has pa_core. ``signoff/renvar.toml``
simulates pa_core from its extracted layout, which holds the three leaves and the routes.

Extracted netlists
------------------

Magic extracts every finger of a multi-finger device as a device of its own. The kit's
sg13_hv_nmos card adds its fixed gate resistance offset (RGO, 35 ohm) to every instance, so
a finger-by-finger netlist divides the switch's gate resistance by the number of fingers,
which no drawn gate strap does. ``layout/merge_fingers.py`` therefore merges the fingers of
each extracted device back into the schematic's instance, with the junction areas and
perimeters summed from the layout and every extracted wiring capacitance kept
(``make build/merged/CELL.spice``). The merged netlist is the one that the benches
simulate. pa_core's schematic (build/netlist/pa_core.spice) holds spice/pa_core.sp and its
leaves' netlists, and the script flattens it, with inner nets named as in Magic's flat
extraction (xdriver_out for out of xdriver).

pa_switch
---------

The switch is ten separate 100 um sg13_hv_nmos devices (10 fingers of 10 um, L 0.45 um)
side by side, each centred on the row's axis with its sources above the axis and its drains
below it. Neighbours share a guard ring segment. Every finger is contacted at both ends,
as the hv card assumes, and the two contact bars of each device rise on via2 to gate buses
of metal3 and metal4 above and below the row. The two buses are joined over every ring
and fed from a pad at the middle of the upper bus, which carries the gate port on
TopMetal1. The source strips and the drain strips reach a metal2 band over their half of
each device, and a via stack (via2 to via4 over the band's 8.2 by 4.5 um) takes each band
up to Metal5. A TopMetal1 strap runs over each half of the whole row, the source strap
6.54 um wide and the drain strap 9.18 um wide, with Metal5 beneath and TopVia1 along its
whole length. Both ports sit at the middle of their straps, so the row is fed from its
centre.

The resistances below are computed from the kit's typical sheet and via resistances, as
given by the SG13G2 interconnect technology file (ITF) of the PDK's parasitics folder,
CONDUCTOR and VIA entries, and by the PDK's Magic technology, extract section, typical
style, which agree: Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4
9 ohm and TopVia1 2.2 ohm per cut. Vias are counted on the written GDS. A strap that is fed
at its centre and loaded evenly along its length L has an effective resistance of
Rsh·L/(12·W).

.. list-table::
   :header-rows: 1

   * - Path
     - Squares and vias
     - Resistance (mohm)
   * - Drain strap, TopMetal1
     - 93.2 um by 9.18 um, centre fed
     - 15.2
   * - Drain TopVia1
     - 1100 cuts
     - 2.0
   * - Drain via2 to via4 stacks
     - 170 cuts a level at each device, ten in parallel
     - 15.9
   * - Drain strap in all
     -
     - 33
   * - Source strap, TopMetal1
     - 93.2 um by 6.54 um, centre fed
     - 21.4
   * - Source TopVia1
     - 660 cuts
     - 3.3
   * - Source via2 to via4 stacks
     - 170 cuts a level at each device, ten in parallel
     - 15.9
   * - Source strap in all
     -
     - 41
   * - Finger via1, drain and source
     - 55 and 66 cuts at each device, ten in parallel
     - 16.4 and 13.6
   * - Gate pad, via4 and TopVia1
     - 144 and 36 cuts
     - 124
   * - Upper gate bus, metal3 and metal4
     - 93.2 um by 2.93 um, centre fed
     - 117
   * - Gate contact bars, via2
     - 20 cuts a bar, ten bars a side
     - 45 a side
   * - Ring joins to the lower bus, metal3
     - eleven of 10.15 um by 0.5 um
     - 162
   * - Gate bus in all
     - pad, upper bus, then the upper bars in parallel with the joins and lower bars
     - 280

The drain and source straps together come to 74 mohm (104 mohm with the finger via1),
against the limit of 100 mohm on the straps. At the ff_cold current of 42 mA rms, fed from
the centre, each half of a strap carries 21 mA rms, 3.2 mA/um in the narrower source strap,
and each device's metal2 band 4.2 mA rms over 9.3 um, against the about 15 and 2 mA/um
that the SG13G2 process specification gives for TopMetal1 and Metal2 in its section on
current densities. The peak current of 125 mA is 9.6 mA/um in the source strap at the
centre.

bench/switch.sp feeds the gate through the bus's computed 0.28 ohm, since the extraction
is of capacitance only. The table gives the extracted view, run with ``signoff run
signoff/pa_switch.toml`` (spec at every corner).

.. list-table::
   :header-rows: 1

   * - bench/switch.sp, extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gate resistance (ohm)
     - 3.19
     - 3.18
     - 3.16
     - 3.21
   * - Gate capacitance (pF)
     - 1.966
     - 1.861
     - 1.912
     - 2.100
   * - On resistance (ohm)
     - 2.80
     - 3.86
     - 2.39
     - 1.92

On the schematic, with the same 0.28 ohm, the gate resistance is 4.36 ohm at tt and
4.42 ohm at ss_hot, and the gate capacitance 1.767 and 1.658 pF (``signoff sim
signoff/pa_switch.toml switch --schematic``). switch_gate_resistance (at most 5 ohm) holds
at every corner with the bus included. The extracted real part is lower because the straps and buses add wiring
capacitance from the gate to the drain and the source (about 0.11 pF each), which lowers
Re(Zin) of a gate with series resistance. No strap lowers the gate's resistance. The
merged view keeps the schematic's ten instances, and so its gate offset.

drv_last
--------

The last inverter (lv pmos 600 um in 60 fingers, lv nmos 260 um in 26) sits in one row
with the hv clamp and the park device, below Cc. Cc is 18 identical cap_cmim units of
29.3 um on one bottom plate (out) and one top plate (gate), because the kit's generator
draws no MIM larger than 30 um. The rppd of Rb needs the EXTBlock layer, which Magic does
not write, so a one-shape GDS cell supplies it.

On bench/last_edge.sp (drv_last driven by drv_pre, its gate loaded by the switch and the
bank at code 7, read from 150 to 170 ns) the slower gate edge was 40.3 ps on the schematic
and 37.4 ps extracted at tt, and 54.8 and 52.4 ps at ss_hot (``signoff sim
signoff/drv_last.toml edge``), with the gate's DC level pinned near the rail. With the
threshold-tracking gate bias and the drawn switch and bank it is 38.9, 58.0, 56.8 and
24.9 ps extracted at tt, ss_hot, ss_cold and ff_cold (``.ci/run`` on commit 547bed7). The extracted wiring adds 0.28 pF on out, against the
schematic's former 120 fF estimate, and 25 fF from the gate to vss. The junction areas
of the merged devices come from the drawn layout, where neighbouring fingers share their
diffusion.

pa_bank
-------

The 15 units sit in one row in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 (the bit of each
unit), which puts the centroid of every binary group at the middle of the row, and a dummy
unit with every terminal on vss stands at each end. Every unit is drawn the same way: its
8.31 um cap_cmim over its own 128 um switch (16 fingers of 8 um), the rings shared with its
neighbours. Each group's gates and switch nodes meet on metal4 tracks between the switches
and the caps, so the bit lines stay below the switch-node tracks and clear of the drain bus.
The drain bus lies on TopMetal1 over every top plate along the upper edge of the cell. A
metal2 vss strap runs over every source and ring tie, and under every unit a via stack
(Via2 to TopVia1) takes it to a TopMetal1 return along the lower edge, over the four rppd
pull-ups. The drain and vss ports are on TopMetal1.

The extraction is of capacitance only, so the metal in the path of a unit's current is
computed here from the sheet and via resistances of the kit's interconnect technology
description for parasitic extraction (typical corner, its conductor and via entries:
TopMetal1 0.018 ohm per square, Metal5 0.088 ohm per square, 9 ohm per Via2, Via3 or Via4
cut and 2.2 ohm per TopVia1 cut). Cuts were counted in the drawn GDS.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Resistance (ohm)
   * - Via stack under one unit
     - 189 cuts each of Via2, Via3 and Via4, 60 of TopVia1
     - 0.180
   * - TopMetal1 return, whole length
     - 243 um by 15.6 um, 15.6 squares
     - 0.280
   * - Metal5 riser from a switch's drain band to its bottom plate
     - 2 um by 14.8 um, 7.4 squares
     - 0.65
   * - Series equivalent at code 15, return fed from one end
     - stacks and risers in parallel, return at a third of its length for a uniform load
     - 0.148
   * - One unit alone at the far end
     - its stack, its riser and the whole return
     - at most 1.11

bench/bank_q.sp places the code-15 equivalent in series with the bank's vss, and the
single-unit value with the code-1 and code-0 instances of its step. The unit's current is
about 2.4 mA peak at a 1.5 V drain swing, within the 4 mA that the 2 um Metal5 riser carries
at the current densities of the SG13G2 process specification (section on current
densities).

.. list-table::
   :header-rows: 1

   * - signoff run signoff/pa_bank.toml, extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Unit Q at code 15, computed metal included
     - 17.2
     - 8.81
     - 11.9
     - 32.8
   * - Capacitance at code 15 (fF)
     - 1602
     - 1726
     - 1744
     - 1454
   * - Step from code 0 to 1 (fF)
     - 65.8
     - 70.7
     - 73.0
     - 58.4

Without the computed metal the unit Q at ss_hot is 9.09, so the return, the stacks and the
risers together cost 3 % of it. The loss is in the switches, whose width is set by the
off unit's share of its capacitance (doc/failures.rst), and the unit Q misses 20 at every
corner but ff_cold.

Crossings on the extracted core
-------------------------------

With pa_core drawn and extracted, each corner's 2.2 VDD crossing lies between two measured
codes of the det bench, and the detector's trip is interpolated between them. The det
figures are in model/records/bank_centring_det.csv and the core figures in
model/records/bank_centring_core.csv, both from ``make centring`` on commit adc6c08 with
the feed at 3.0 nH (``signoff sim signoff/renvar.toml det --corner C`` and ``signoff sim
signoff/renvar.toml core --corner C --at code=N``, extracted). The calibrated codes are
those of the top bench (``signoff sim signoff/renvar.toml top --corner C --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Detector crossing (code), det bench
     - 5.79
     - 1.49
     - 4.84
     - 11.11
   * - Drain peak's own 2.2 VDD crossing (code), det bench
     - 5.99
     - 1.64
     - 4.50
     - 11.44
   * - Trip error (LSB), det bench
     - +0.18
     - +0.17
     - -0.35
     - +0.34
   * - LSB near the crossing (mV), det bench
     - 43.8
     - 54.1
     - 43.7
     - 29.0
   * - Hold slope, det bench
     - 0.686
     - 0.646
     - 0.695
     - 0.729
   * - Code that the top bench calibrates to (reltol 3e-3)
     - 7
     - 2
     - 6
     - 12
   * - Output power (dBm), core bench at that code
     - 10.40
     - 8.99
     - 9.48
     - 11.58
   * - PAE (%), core bench at that code
     - 25.0
     - 23.6
     - 24.7
     - 25.1
   * - Drain peak (V), core bench at that code
     - 2.615
     - 2.364
     - 2.329
     - 2.895

A calibration that decides each step as the det bench does ends at the first code above
the detector's crossing: 6, 2, 5 and 12. The top bench ends one code higher at tt and
ss_cold, where the held peak at codes 6 and 5 lies within 0.21 LSB of the reference
(2 to 3 mV at the hold), and the recheck at reltol 1e-4 is in doc/outside_runs.rst (make outside-reltol). ff_cold leaves codes 13 to 15 above its code
for a load that lowers the drain's resistance, and ss_hot's crossing lies 0.49 codes above
code 1. The drain peak flattens as the capacitance grows, so the step of drain peak is
0.050 VDD at ss_hot and 0.022 VDD at ff_cold. The hold slope stays under its 0.8 target
(signoff/pending, detector_hold_slope).

pa_core
-------

drv_last sits at the bottom. The switch is placed above it upside down, so that its gate
pad faces the top plate of Cc (the gate node, on TopMetal1), and the bank above the switch,
also upside down, so that its drain bus faces the switch's drain strap. The script reads
each leaf's bounding box and port labels in Magic and places and routes from them, so a
redrawn leaf keeps its routes. The leaves are read from their own GDS as read-only cells,
which keeps their marker layers.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - gate
     - TopMetal1, 6 um wide (the switch's pad width), from drv_last's gate label straight
       up over the Cc top plate to the switch's gate pad
   * - drain
     - TopMetal1, 40 um wide, from the middle of the switch's drain strap to the bank's
       drain bus, at the switch's centre
   * - vss
     - a 6 um metal2 spine left of the three cells, a strip under drv_last to its vss bus,
       a tab to the switch's guard ring at the row's left end, and a tab with a via stack
       up to the layer of the bank's vss label
   * - every other port
     - labelled on the leaf's own port metal

The bank's drain joins the switch's drain inside pa_core, and spice/pa_core.sp says so.
The switch's source strap keeps a port of its own (switch_source, on TopMetal1 at the
strap's middle), so that the benches read the switch's current, and renvar ties it to
vss. The benches that load a spare switch or bank (the copies for the switch's DC curves
and the bank's gate load) include the leaves' extracted views under names of their own
(``build/copies/``), because pa_core's flat extraction holds no leaf cell.

The two routes, computed as for the switch (TopMetal1 18 mohm/sq), over the length between
the leaves' own metal:

.. list-table::
   :header-rows: 1

   * - Route
     - Squares
     - Resistance (mohm)
     - Limit (mohm)
   * - drv_last's Cc top plate to the switch's gate pad
     - 2.8 um by 6 um, 0.47
     - 8.4
     - 500
   * - Switch drain strap to the bank's drain bus
     - 2.8 um by 40 um, 0.07
     - 1.3
     - 100

From the driver's plate to the switch's gate the path adds 8.4 mohm of route and 280 mohm
of gate bus, and from the switch's drain port to the bank 1.3 mohm. The vss spine carries
the driver's and the bank's returns only where they reach the port under drv_last, and the
bank's own return is the bank's.

``signoff run signoff/pa_core.toml`` passes DRC and LVS. Its row core_gate_edge is the
edge bench (bench/last_edge.sp) on the drawn core, whose gate route now lies between
drv_last and the switch. The slower gate edge is 39.0 ps at tt, 58.1 ps at ss_hot,
56.9 ps at ss_cold and 24.9 ps at ff_cold (``.ci/run`` on commit 547bed7), within 0.1 ps
of drv_last's own bench, so the row misses at the two slow corners, as drv_last's own row
does (signoff/pending). The first drawing of the bank's return from the ground spine left
TopMetal1 flush with the stack's outer edge, which the kit's TV1.d rule (0.42 um
enclosure of TopVia1) flagged in that run; the top layer now reaches past the stack.

Strap and route resistances in the core bench
---------------------------------------------

``make core-ladder`` runs the core bench at ss_hot (code 7) twice on a pa_core rebuilt
from the three extracted leaves (spice/pa_core_ladder.sp). In one run every computed
resistance above is a ladder of five sections between the leaves: drain strap with its
finger via1 and the route to the bank (49 and 1.3 mohm), source strap with its finger via1
(55 mohm), gate bus (280 mohm), the route from drv_last (8.4 mohm) and the bank's return
(148 mohm, the series equivalent of the return, stacks and risers at code 15 from the
bank's table above, in the bank's vss). In the other run the ladders are shorted. The
routes' own wiring capacitance is in neither run. The figures are in
doc/records/core_ladder.txt and doc/records/core_shorted.txt, from ``make core-ladder`` on
commit 4cab2d5 with the bank's return added (extracted leaves, Lf 3.0 nH).

.. list-table::
   :header-rows: 1

   * - Core bench at ss_hot, code 7
     - Ladders
     - Shorted
     - Difference
   * - Output power (dBm)
     - 8.572
     - 8.618
     - 0.046 dB
   * - PAE (%)
     - 21.24
     - 21.43
     - 0.18 points
   * - Drain efficiency (%)
     - 40.87
     - 41.16
     - 0.30 points

Both differences are within the 0.1 dB and 0.5 points that the straps are sized for.

