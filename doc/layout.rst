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
unit), which puts the centroid of every binary group at the middle of the row. Every unit
is drawn the same way: its 8.31 um cap_cmim over its own 207 um switch (24 fingers of
8.625 um), the rings shared with its neighbours. Each group's gates and switch nodes meet
on metal4 tracks between the switches and the caps, a metal2 vss strap runs over every
source and ring tie, the drain bus lies on the top-plate metal over every cap, and the
four rppd pull-ups lie below the row.

.. list-table::
   :header-rows: 1

   * - bench/bank_q.sp
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Unit Q, schematic
     - 29.4
     - 14.5
     - 19.8
     - 58.9
   * - Unit Q, extracted
     - 29.5
     - 14.6
     - 19.9
     - 59.1
   * - Capacitance at code 15 (fF), schematic
     - 1570
     - 1712
     - 1720
     - 1417
   * - Capacitance at code 15 (fF), extracted
     - 1620
     - 1761
     - 1770
     - 1468
   * - Step from code 0 to 1 (fF), extracted
     - 55.8
     - 61.7
     - 62.9
     - 48.8

The drawn wiring adds about 50 fF at the drain and leaves the unit Q as it was, since the
loss is in the switches (``signoff sim signoff/pa_bank.toml bank``, with ``--schematic``
for the schematic rows). The unit Q misses 20 at ss_hot and ss_cold (doc/failures.rst).
