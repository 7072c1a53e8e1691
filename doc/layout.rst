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
bank at code 7, read from 150 to 170 ns) the gate rises in 43.5 ps on the schematic and
41.2 ps extracted at tt, and falls in 35.0 and 33.8 ps (``signoff sim
signoff/drv_last.toml edge --corner tt``). The extracted wiring adds 0.28 pF on out, against the schematic's former 120 fF
estimate, and 25 fF from the gate to vss.
