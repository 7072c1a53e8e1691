.subckt detector vdd_aux vss drain nbias pd pdb rst sel selb clk cmp
xpeak vdd_aux vss drain nbias pd pdb rst clk sel selb peak ref det_peak
xcmp vdd_aux vss peak ref clk nbias cmp cmp_latch

* hold and reference runs to the comparator
xcpeak peak vss cparasitic c=5f
xcref ref vss cparasitic c=5f
.ends
