* pa_bank stand-in: each group is 100 fF per unit in series with 26.5258 ohm per unit while its
* bit is high, so every unit has a q of exactly 25 at 2.4 GHz and the first step is 99.84 fF
.subckt pa_bank vdd_aux vss drain b0 b1 b2 b3
c0 drain x0 100f
b0 x0 vss i = v(x0, vss)*(u(v(b0, vss) - 0.6)/26.5258 + 1e-12)
c1 drain x1 200f
b1 x1 vss i = v(x1, vss)*(u(v(b1, vss) - 0.6)*2/26.5258 + 1e-12)
c2 drain x2 400f
b2 x2 vss i = v(x2, vss)*(u(v(b2, vss) - 0.6)*4/26.5258 + 1e-12)
c3 drain x3 800f
b3 x3 vss i = v(x3, vss)*(u(v(b3, vss) - 0.6)*8/26.5258 + 1e-12)
rbias vdd_aux vss 100k
.ends
