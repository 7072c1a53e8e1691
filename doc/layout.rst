Drawn core
==========

The switch, the bank and the last driver stage are drawn by one Magic Tcl script each
under ``layout/`` (``make gds``). Each has its own configuration of kind analog in
``signoff/`` with one row on the block alone, and ``signoff/renvar.toml`` simulates the
drawn blocks from their extracted netlists.

Extracted netlists
------------------

Magic extracts every finger of a multi-finger device as a device of its own. The kit's
sg13_hv_nmos card adds its fixed gate resistance offset (RGO, 35 ohm) to every instance, so
a finger-by-finger netlist divides the switch's gate resistance by the number of fingers,
which no drawn gate strap does. ``layout/merge_fingers.py`` therefore merges the fingers of
each extracted device back into the schematic's instance, with the junction areas and
perimeters summed from the layout and every extracted wiring capacitance kept
(``make build/merged/CELL.spice``). The merged netlist is the one that the benches
simulate.

pa_switch
---------

The switch is ten separate 100 um sg13_hv_nmos devices (10 fingers of 10 um, L 0.45 um)
side by side, each with its own gate strap from metal3, drain strips to a metal2 bus and
source strips to a metal2 vss strap. Neighbours share a guard ring segment.

The table compares the three views on bench/switch.sp at tt (gate at 1.0 V, drain at vdd,
2.4 GHz), run with ``signoff sim signoff/pa_switch.toml switch --corner tt``, with
``--schematic`` for the first column and the finger-by-finger netlist
(build/extracted/pa_switch.spice) for the last.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted, merged
     - Extracted, finger by finger
   * - Instances
     - 10
     - 10
     - 100
   * - Gate resistance (ohm)
     - 4.08
     - 3.55
     - 0.65
   * - Gate capacitance (pF)
     - 1.767
     - 1.781
     - 1.785
   * - On resistance (ohm)
     - 2.80
     - 2.80
     - 2.80

The merged view keeps the schematic's ten instances and so its gate offset, and the
gate straps lower the gate resistance by about 0.5 ohm against the schematic's. The
wiring adds 14 fF to the gate. Extraction is of capacitance only, so the on resistance
is the devices' own. The row switch_gate_resistance (at most 5 ohm) holds at every corner.

drv_last
--------

The last inverter (lv pmos 600 um in 60 fingers, lv nmos 260 um in 26) sits in one row
with the hv clamp and the park device, below Cc. Cc is 18 identical cap_cmim units of
29.3 um on one bottom plate (out) and one top plate (gate), because the kit's generator
draws no MIM larger than 30 um. The rppd of Rb needs the EXTBlock layer, which Magic does
not write, so a one-shape GDS cell supplies it.

On bench/last_edge.sp (drv_last driven by drv_pre, its gate loaded by the switch and the
bank at code 7, read from 150 to 170 ns) the slower gate edge is 40.3 ps on the schematic
and 37.4 ps extracted at tt, and 54.8 and 52.4 ps at ss_hot (``signoff sim
signoff/drv_last.toml edge``). The extracted wiring adds 0.28 pF on out, against the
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

With every drawn leaf extracted, each corner's 2.2 VDD crossing lies between two measured
codes of the det bench, and the detector's trip is interpolated between them. The
calibrated code is the first code above the detector's crossing. The det figures are in
model/records/bank_centring_det.csv and the core figures in
model/records/bank_centring_core.csv, both from ``make centring`` (``signoff sim
signoff/renvar.toml det --corner C`` and ``signoff sim signoff/renvar.toml core --corner C
--at code=N``, extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Detector crossing (code), det bench
     - 6.20
     - 1.35
     - 3.95
     - 12.42
   * - Drain peak's own 2.2 VDD crossing (code), det bench
     - 6.37
     - 1.55
     - 3.78
     - 12.66
   * - Trip error (LSB), det bench
     - +0.15
     - +0.22
     - -0.19
     - +0.24
   * - LSB near the crossing (mV), det bench
     - 38.5
     - 60.1
     - 54.8
     - 24.6
   * - Hold slope, det bench
     - 0.681
     - 0.642
     - 0.684
     - 0.709
   * - Calibrated code
     - 7
     - 2
     - 4
     - 13
   * - Output power (dBm), core bench at that code
     - 10.53
     - 8.97
     - 9.51
     - 11.67
   * - PAE (%), core bench at that code
     - 25.0
     - 24.3
     - 26.2
     - 24.2
   * - Drain peak (V), core bench at that code
     - 2.625
     - 2.356
     - 2.370
     - 2.896

ff_cold leaves codes 13 to 15 above its crossing for a load that lowers the drain's
resistance, and ss_hot's crossing lies 0.35 codes above code 1. The drain peak flattens as
the capacitance grows, so the step of drain peak is 0.056 VDD at ss_hot and 0.019 VDD at
ff_cold, outside the 0.025 to 0.04 VDD of the first cut at both ends. The hold slope stays
under its 0.8 target (signoff/pending, detector_hold_slope).
