* ------------------------------------------------------------------------------
* bias.spice    Mirror lines for tail, buffer and dividers
* ------------------------------------------------------------------------------

.subckt bias ibias en ntail nbuf ndiv vdd vss

* Enable inverter
XI1N  enb   en    vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XI1P  enb   en    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* Input diode and reference, 100 uA each
* The tail current follows this chain, so each device is sized for about
* 0.5 % sigma of current: 20 um2 at 2 um length and 10 uA/um (gm/ID near 6,
* read from the 1 um table at twice the density).
XN0   ibias ibias vss   vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XN1   nref  ibias vss   vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XN2   pref  en    nref  vss  sg13_lv_nmos  w=4u   l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* PMOS reference diode, 5 uA/um at 1 um (gm/ID 5.5)
XP0   pref  pref  vdd   vdd  sg13_lv_pmos  w=20u  l=1u     ng=8   ad=3.8p   as=4.55p   pd=23.04u  ps=28.64u
XP9   pref  en    vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Line sources
* ntail carries 400 uA into a diode of eight tail fingers, because the
* diode's area sets most of the tail's mismatch. nbuf and ndiv stay at 50 uA.
XP1   ntail pref  vdd   vdd  sg13_lv_pmos  w=80u  l=1u     ng=32  ad=15.2p  as=15.95p  pd=92.16u  ps=97.76u
XP2   nbuf  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=1u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XP3   ndiv  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=1u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u

* Line diodes, 20 uA/um
* XN3 has the tail's own fingers (2.5 um by 1 um), so the ratio is the
* finger count
XN3   ntail ntail vss   vss  sg13_lv_nmos  w=20u  l=1u     ng=8   ad=3.8p   as=4.55p   pd=23.04u  ps=28.64u
XN4   nbuf  nbuf  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN5   ndiv  ndiv  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u

* Line clamps while disabled
XN6   ntail enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN7   nbuf  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN8   ndiv  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
.ends bias
