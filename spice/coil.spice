* ------------------------------------------------------------------------------
* coil.spice    Lumped 0.5 nH centre-tapped coil model
* ------------------------------------------------------------------------------

* The kit has no inductor, so the coil is a series L-R model of each half.
* R is set for Q = 15 at 11.8 GHz (2 pi 11.8 GHz 0.25 nH / 15), and Q falls
* with frequency as a series loss does (about 11 at 8.6 GHz).

.subckt coil outp outn ct
Lp   outp  mp   0.25n
Rp   mp    ct   1.2357
Ln   outn  mn   0.25n
Rn   mn    ct   1.2357
.ends coil
