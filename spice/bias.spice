* ------------------------------------------------------------------------------
* bias.spice    Mirror lines for tail, buffer and dividers
* ------------------------------------------------------------------------------

.subckt bias ibias en ntail nbuf ndiv vdd vss

* Enable inverter
XI1N  enb   en    vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XI1P  enb   en    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* Input diode, 100 uA
XN0   ibias ibias vss   vss  sg13_lv_nmos  w=5u   l=0.5u   ad=1.7p   as=1.7p   pd=10.7u  ps=10.7u

* Reference to the PMOS mirror, 50 uA, cut by en
XN1   nref  ibias vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN2   pref  en    nref  vss  sg13_lv_nmos  w=4u   l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XP0   pref  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=0.5u   ng=2  ad=1.9p  as=3.4p  pd=10.8u  ps=21.4u
XP9   pref  en    vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Line sources
* ntail carries 50 uA so that the tail gate (about 0.7 pF) settles well inside 15 ns
XP1   ntail pref  vdd   vdd  sg13_lv_pmos  w=10u  l=0.5u   ng=2  ad=1.9p  as=3.4p  pd=10.8u  ps=21.4u
XP2   nbuf  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=0.5u   ng=2  ad=1.9p  as=3.4p  pd=10.8u  ps=21.4u
XP3   ndiv  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=0.5u   ng=2  ad=1.9p  as=3.4p  pd=10.8u  ps=21.4u

* Line diodes, 20 uA/um
XN3   ntail ntail vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN4   nbuf  nbuf  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN5   ndiv  ndiv  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u

* Line clamps while disabled
XN6   ntail enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN7   nbuf  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN8   ndiv  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
.ends bias
