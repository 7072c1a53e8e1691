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

Device figures
--------------

The switch's figures are its effective values over the switching cycle. They were fitted
by ``model/fit_device.py`` to schematic runs of the stage at tt with a 0.42 to 1.42 V gate
pulse of 30 ps edges, three networks at 700 um and up to five codes each. These runs were
made by hand while the first cut was tuned, and their results are typed into the script.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - ron_um
     - 8960 ohm um
     - about twice the small-signal figure at the gate's high level
   * - coss_per_um
     - 0.31 fF/um
     - switch output capacitance, wiring (130 fF) apart
   * - bank_coff_per_um
     - 0.67 fF/um
     - off bank switch, in series with its unit
   * - duty
     - 0.49
     - the stage model uses 0.5

With these figures the model follows the transistors within 0.15 V of drain peak and
0.4 dB of output power over the fitted runs.

Sizing
------

``make sizing`` searches a grid of feed inductance, output shunt, series inductance and
series capacitance at a fixed switch width. At each point it finds the shunt capacitance
that puts the drain peak at 2.2 VDD, fills what the switch leaves of it with a bank whose
code 7 lands there, and keeps the point with the most output power at a PAE of at least
27 %. It prints the textbook Class E values beside the chosen ones, the peak, power and
efficiencies against the code, and how far the peak-targeted code sits from the code of
best PAE.

The switch width is an input (700 um). Over 500 to 1500 um the transistors gave their
best output power at the peak target between 600 and 800 um, where the linear switch of
the model keeps gaining with width, so the model is not trusted to choose it.

The grid's best point (3.0 nH, 0.85 pF, 3.0 nH, 4.9 pF) gave 7.4 mW on transistors
against 8.7 mW from the model, and the committed values are the transistors' best of a
sweep around it:

.. list-table::
   :header-rows: 1

   * - Value
     - Sizing script
     - Committed
   * - Lf
     - 3.0 nH
     - 3.7 nH
   * - Cp
     - 0.85 pF
     - 0.58 pF (drain load about 42 ohm)
   * - Ls
     - 3.0 nH
     - 4.3 nH
   * - Cs
     - 4.9 pF
     - 4.9 pF
   * - bank unit and its switch
     - 59 fF, 113 um
     - 73 fF, 144 um

``make model-check`` prints the model's figures at the committed values at code 7 and
runs the core bench at tt, which drives the same stage through the real driver and gate
bias. The row that holds the model to the transistors (model_pout) and the model's
parameters from block benches at every corner are not built yet.
