* ------------------------------------------------------------------------------
* model_coil.spice    Netlist with the coil among other cells
* ------------------------------------------------------------------------------

.subckt tune_mux vtune park vt vdd vss
R1 vtune vt 1k
.ends tune_mux

.subckt coil outp outn ct
Lp   outp  mp   0.25n
Rp   mp    ct   1.2357
Ln   outn  mn   0.25n
Rn   mn    ct   1.2357
.ends coil

.subckt other a b
L1 a b 1n
.ends other
