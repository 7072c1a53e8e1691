Calibration logic
=================

renvar_cal (``rtl/renvar_cal.sv``) trims the shunt bank at start-up. It runs a binary
search of the 4-bit code against the detector's comparator and keeps the smallest code
whose drain peak does not exceed the 2.2 VDD reference. It is synthesised logic on the
chip's digital rail, clocked at 100 MHz at most, with an asynchronous active-low reset.

Sequence
--------

Cycles count from the clock edge that samples start, or the fall of pd for a start held in
power-down, as cycle 0. Each step lasts three cycles. Its code and ref_sel are applied on
its first edge, det_rst is high during its first cycle, cmp_clk is high during its third,
and cmp is read on the edge that ends the step, which also applies the next step's code.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - code
     - ref_sel
     - Decision on its last edge
   * - Wait
     - 0 to 9
     - 15
     - low
     - none
   * - Presence
     - 10 to 12
     - 7
     - high
     - cmp high goes on, cmp low fails at cycle 13
   * - Search, bit 3
     - 13 to 15
     - 7
     - low
     - bit 3 of n is set when cmp is high
   * - Search, bit 2
     - 16 to 18
     - (n | 4) - 1
     - low
     - bit 2 of n is set when cmp is high
   * - Search, bit 1
     - 19 to 21
     - (n | 2) - 1
     - low
     - bit 1 of n is set when cmp is high
   * - Search, bit 0
     - 22 to 24
     - (n | 1) - 1
     - low
     - bit 0 of n is set when cmp is high
   * - Verify
     - 25 to 27
     - n
     - low
     - cmp low ends with done at cycle 28
   * - Retry
     - 28 to 30
     - n + 1
     - low
     - cmp low ends with done at cycle 31, cmp high fails

The sequence is the one of the architecture with two differences. The presence step runs
at code 7 instead of code 15, in the middle of the bank, where the drain peak is higher
than at code 15 and so further above the presence level (vref_low). A verify that reads high
at n < 15 is retried once at n + 1, because a peak within the comparator's noise of the
reference at n could otherwise fail the whole calibration on one decision. A verify that
reads high at n = 15, or a retry that reads high, fails.

A calibration therefore ends at cycle 28, at cycle 31 after a retry, or at cycle 13 when
the presence step fails. On success the code is held with done high. On a failure code 15
is applied, done stays low and cal_err goes high. After reset the code is 15 and done and
cal_err are low.

Power-down and restart
----------------------

pd high during a calibration aborts it on the next edge: code 15 is applied, done and
cal_err are low, and no step runs after pd falls until start rises again. A start that
rises while pd is high is held and runs once pd falls, with the wait counted from the
fall. pd outside a calibration leaves the code, done and cal_err as they are, so the PA
resumes at the stored code. A rising start during or after a calibration starts a new one
from the wait, with done low until it ends.

Logic bench
-----------

``rtl/logic_bench.sv`` runs renvar_cal against the real-number model renvar_model in
Icarus, with rf_in a 2.4 GHz clock from the bench and the three supplies as real values.
``tests/run_logic.sh`` builds and runs it and then the reset test of
``tests/reset_cal.sv``, and prints failures, cases and unknown_outputs for the logic bench
of ``signoff/renvar.toml``. Each case loads a corner's recorded parameters
(model/params/CORNER.txt) into the model.

The bench keeps its own reference of the sequence above. It reads the operating points
from the same parameter file, interpolates the settled drain peak at each code, and
compares it with vdd_aux times trip_vdd (trip_low_vdd in the presence step) as the model
reads them after any override. A decision is undecided when the reference lies between
the settled peak and the peak less the envelope's shortfall at that strobe (from
wake_delay_ns and wake_tau_ns after pd fell), the hold's shortfall after one cycle of
acquisition (hold_tau_ns) and 0.1 mV. The reference takes every undecided decision both
ways and collects the outcomes that the sequence allows, each as a code, done, cal_err and
a cycle count. A case passes when the outcome lies among them, and when no strobe runs
and no output moves for 30 cycles after the end.

A case that moves a parameter sets it in the model after load. The crossing cases set
trip_vdd so that the reference crosses the interpolated peak half a step from a code. The
tie case sets it onto the peak of the code nearest the corner's crossing, the largest
error that the detector's trip row allows. The drift cases lower it by one or two steps
at the start of the verify step, as a drifting reference would.

The table gives the cases with the outcomes that the reference allowed and the ones seen,
from ``signoff sim signoff/renvar.toml logic --corner tt`` on the recorded parameters of
model/params (model). Codes are followed by the cycle at which done or cal_err rose.

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Allowed
     - Seen
   * - tt, ss_hot, ss_cold, ff_cold
     - the corner's parameters at its own supply
     - 4, 0, 2 and 11, done at 28
     - 4, 0, 2 and 11, done at 28
   * - tt at 1.08 V and at 1.32 V
     - typical parameters at the ends of the rail
     - 4, done at 28
     - 4, done at 28
   * - Crossing at -0.5
     - trip_vdd half a step above the peak at code 0
     - 0, done at 28
     - 0, done at 28
   * - Crossing at 0.5, 6.5, 7.5, 13.5
     - trip_vdd half a step between two codes
     - 1, 7, 8 and 14, done at 28
     - 1, 7, 8 and 14, done at 28
   * - Crossing at 14.5
     - trip_vdd between codes 14 and 15
     - 15, done at 28
     - 15, done at 28
   * - Crossing at 15.5
     - trip_vdd half a step below the peak at code 15
     - 15, cal_err at 28
     - 15, cal_err at 28
   * - Trip on the peak at code 3
     - trip_vdd on the interpolated peak at code 3, the code nearest the typical crossing
     - 3 or 4 done at 28, or 4 done at 31
     - 3, done at 28
   * - Trip drifts before the verify
     - crossing at 6.25, moved to 7.25 at the start of the verify
     - 8, done at 31
     - 8, done at 31
   * - Trip drifts past the retry
     - crossing at 6.25, moved to 8.25 at the start of the verify
     - 15, cal_err at 31
     - 15, cal_err at 31
   * - Start during pd
     - start pulsed with pd high, pd falls 20 cycles later
     - no step while pd is high, then 4, done at 28 after the fall
     - as allowed
   * - pd in the wait, the presence step, each search step and the verify
     - pd sampled high in the step's second cycle (cycle 5 of the wait), low again 10
       cycles later, start 60 cycles after that
     - code 15 with done and cal_err low on the next edge and after pd falls, no step
       until start, then 4, done at 28
     - as allowed
   * - Start again after done
     - tt calibrated, then ss_hot loaded and start pulsed again
     - done low during the run, 0, done at 28
     - as allowed
   * - Comparator stuck low
     - cmp forced low
     - 15, cal_err at 13
     - 15, cal_err at 13
   * - Comparator stuck high
     - cmp forced high
     - 15, cal_err at 28
     - 15, cal_err at 28
   * - Dead PA
     - rf_in static, so the drain stays at vdd_pa
     - 15, cal_err at 13
     - 15, cal_err at 13

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failures
     - 0
     - at most 0
   * - cases
     - 28
     - at least 16
   * - unknown_outputs (reset test)
     - 0
     - at most 0

The run takes 26 s. The planted fault tests/faults/inverted_keep.patch inverts the keep
decision of the search. With it applied to a copy, ``sh tests/run_logic.sh`` gives
failures = 27, and 26 of the 28 cases miss. Only the two cases that fail in the presence
step, before any search, still pass.

Layout
------

``make flow`` (``flow/run_flow.sh``) takes renvar_cal through the stock OpenROAD flow of
the kit (``$FLOW_HOME`` /opt/orfs/flow, platform ihp-sg13g2) with the configuration and
constraints in ``flow/``, then runs the flow's KLayout DRC deck on the final GDS, and times
the routed netlist with OpenSTA on the SPEF that the flow extracts. The flow's own LVS
target fails as installed, so it is not run, and the layout of the logic has no LVS here.

The flow repairs both library corners together (CORNERS = slow fast). Timing repair runs
after the clock tree, once the constraints have been read again with the tree built,
because the port delays count from the tree's mean arrival (``at_mean_arrival`` of
/opt/signoff/sdc.tcl). The clock tree keeps the kit's fanout limit of 8 (clusters of 8,
buffers every 100 um), the routing tracks lie on the cells' grid, and the fill cells are
plain fill cells without decaps.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock clk
     - 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - Inputs rst_n, start, pd, cmp
     - 3.0 ns late and 0.3 ns early after the tree's mean arrival, driven by sg13g2_buf_4
   * - Outputs
     - 3.0 ns late and 0 ns early before the tree's mean arrival, 10 fF load

cmp is the comparator's answer to cmp_clk, which renvar_cal raises one cycle before it reads
cmp, so the round trip through dig_if and cmp_latch has a whole period.

OpenSTA loads one corner in each session, slow (1.08 V, 125 C) and fast (1.32 V, -40 C),
with the one SPEF of the flow's extraction rules for both, and derates cells and nets by
0.95 early and 1.05 late on top of the constraints above.

The figures come from ``make flow`` (or ``signoff sim signoff/renvar.toml flow --corner tt``),
which takes about 2 minutes on two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Limit
   * - Setup slack (ns)
     - 4.575
     - 5.871
     - at least 0
   * - Hold slack (ns)
     - 0.348
     - 0.116
     - at least 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Detailed routing violations
     - 0
   * - KLayout DRC markers, density rules aside
     - 0
   * - route_violations (the two above)
     - 0, limit 0
   * - Density markers
     - 15
   * - Die
     - 129.6 um square
   * - Cell area
     - 3251 um2, 38 % of the core
   * - Cells, fill aside
     - 244, of which 25 flip-flops, 5 clock buffers, 3 clock inverters and 23 timing
       repair buffers

The worst setup path runs from pd to the code register at the slow corner, and the worst
hold path from the cal_err register to its output at the fast corner. The deck's density
rules (Activ, GatPoly and metal density over the whole layout and over 800 um windows)
judge a die after its fill, so the flow script counts them apart, in density_violations,
from a second run of the same deck with its density switch off. They stay open in
signoff/pending until the chip's fill covers the block.
