* ------------------------------------------------------------------------------
* bias.spice    Mirror lines for tail, buffer and dividers
* ------------------------------------------------------------------------------

.subckt bias ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet nthr vdd vss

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
* nbuf and ndiv stay at 50 uA. ndet feeds the amplitude detector and the
* comparator's preamplifier.
XP2   nbuf  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=1u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XP3   ndiv  pref  vdd   vdd  sg13_lv_pmos  w=10u  l=1u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XP4   ndet  pref  vdd   vdd  sg13_lv_pmos  w=5u   l=1u     ng=2   ad=0.95p  as=1.7p    pd=5.76u   ps=11.36u

* ------------------------------------------------------------------------------
* Tail line DAC
* ------------------------------------------------------------------------------

* ntail takes a fixed part of 100 uA and binary groups of 1 to 16 steps of
* 18.75 uA into a diode of eight tail fingers, because the diode's area sets
* most of the tail's mismatch. amp = 16 gives 400 uA as before the DAC, and
* amp = 31 about 1.65 times that.
* The fixed part has the reference diode's own 2.5 um by 1 um fingers, 12.5 uA
* each. A step is one finger of 3.85 um by 1 um. At 3.75 um, 1.5 reference
* fingers, amp = 16 gave 1.6 % less tail current than the former 32 fingers
* at typ. At 3.85 um it is within 0.2 % at typ, slow and fast (DC runs of
* bias and core).
* Each source reaches ntail through a PMOS switch of 4 um per 12.5 uA (6 um a
* step). Its gate sees only the ntail level, so at slow 1 um per 12.5 uA
* dropped about 0.13 V and cut the tail current by 2.5 %. The fixed part has
* an always-on copy, so every source sees the same drain voltage.
XPF   dacf  pref  vdd   vdd  sg13_lv_pmos  w=20u     l=1u     ng=8   ad=3.8p    as=4.55p   pd=23.04u   ps=28.64u
XSF   ntail vss   dacf  vdd  sg13_lv_pmos  w=32u     l=0.13u  ng=8   ad=6.08p   as=7.28p   pd=35.04u   ps=43.64u
XPA0  daca0 pref  vdd   vdd  sg13_lv_pmos  w=3.85u   l=1u     ng=1   ad=1.31p   as=1.31p   pd=8.38u    ps=8.38u
XSA0  ntail ampb0 daca0 vdd  sg13_lv_pmos  w=6u      l=0.13u  ng=1   ad=2.04p   as=2.04p   pd=12.68u   ps=12.68u
XPA1  daca1 pref  vdd   vdd  sg13_lv_pmos  w=7.7u    l=1u     ng=2   ad=1.46p   as=2.62p   pd=8.46u    ps=16.76u
XSA1  ntail ampb1 daca1 vdd  sg13_lv_pmos  w=12u     l=0.13u  ng=2   ad=2.28p   as=4.08p   pd=12.76u   ps=25.36u
XPA2  daca2 pref  vdd   vdd  sg13_lv_pmos  w=15.4u   l=1u     ng=4   ad=2.93p   as=4.08p   pd=16.92u   ps=25.22u
XSA2  ntail ampb2 daca2 vdd  sg13_lv_pmos  w=24u     l=0.13u  ng=4   ad=4.56p   as=6.36p   pd=25.52u   ps=38.12u
XPA3  daca3 pref  vdd   vdd  sg13_lv_pmos  w=30.8u   l=1u     ng=8   ad=5.85p   as=7.01p   pd=33.84u   ps=42.14u
XSA3  ntail ampb3 daca3 vdd  sg13_lv_pmos  w=48u     l=0.13u  ng=8   ad=9.12p   as=10.92p  pd=51.04u   ps=63.64u
XPA4  daca4 pref  vdd   vdd  sg13_lv_pmos  w=61.6u   l=1u     ng=16  ad=11.7p   as=12.86p  pd=67.68u   ps=75.98u
XSA4  ntail ampb4 daca4 vdd  sg13_lv_pmos  w=96u     l=0.13u  ng=16  ad=18.24p  as=20.04p  pd=102.08u  ps=114.68u

* Switch drive, a switch is on while its bit is high
XAN0  ampb0 amp0  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XAP0  ampb0 amp0  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XAN1  ampb1 amp1  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XAP1  ampb1 amp1  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XAN2  ampb2 amp2  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XAP2  ampb2 amp2  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XAN3  ampb3 amp3  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XAP3  ampb3 amp3  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XAN4  ampb4 amp4  vss   vss  sg13_lv_nmos  w=0.5u l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XAP4  ampb4 amp4  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Line diodes, 20 uA/um
* XN3 has the tail's own fingers (2.5 um by 1 um), so the ratio is the
* finger count
XN3   ntail ntail vss   vss  sg13_lv_nmos  w=20u  l=1u     ng=8   ad=3.8p   as=4.55p   pd=23.04u  ps=28.64u
XN4   nbuf  nbuf  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN5   ndiv  ndiv  vss   vss  sg13_lv_nmos  w=2.5u l=0.5u   ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
XN9   ndet  ndet  vss   vss  sg13_lv_nmos  w=10u  l=2u     ng=5   ad=2.04p  as=2.04p   pd=12.44u  ps=12.44u

* Line clamps while disabled
XN6   ntail enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN7   nbuf  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN8   ndiv  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN10  ndet  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------------
* Threshold line
* ------------------------------------------------------------------------------

* The comparator's threshold current is mirrored from XN0 alone, clear of
* XN1, whose drain follows pref over the corners.
* XNA is ten copies of XN0 in series, so it carries 10 uA at XN0's density
* over 200 um2 (0.17 % sigma). Against XN0 the stack still reads 1.8 % low at
* slow and 1.7 % high at fast, and XNT in amp_compare takes that back.
XNA0  nta1  ibias vss   vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA1  nta2  ibias nta1  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA2  nta3  ibias nta2  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA3  nta4  ibias nta3  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA4  nta5  ibias nta4  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA5  nta6  ibias nta5  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA6  nta7  ibias nta6  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA7  nta8  ibias nta7  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA8  nta9  ibias nta8  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u
XNA9  nths  ibias nta9  vss  sg13_lv_nmos  w=10u  l=2u     ng=4   ad=1.9p   as=2.65p   pd=11.52u  ps=17.12u

* Enable switch and the PMOS mirror, 80 um2 a side at gm/ID near 8
XNS   nthp  en    nths  vss  sg13_lv_nmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XPR0  nthq  nthp  vdd   vdd  sg13_lv_pmos  w=20u  l=2u     ng=4   ad=3.8p   as=5.3p   pd=21.52u  ps=32.12u
XPR1  nthp  nthp  nthq  vdd  sg13_lv_pmos  w=20u  l=2u     ng=4   ad=3.8p   as=5.3p   pd=21.52u  ps=32.12u
XPM0  nthm  nthp  vdd   vdd  sg13_lv_pmos  w=20u  l=2u     ng=4   ad=3.8p   as=5.3p   pd=21.52u  ps=32.12u
XPM1  nthr  nthp  nthm  vdd  sg13_lv_pmos  w=20u  l=2u     ng=4   ad=3.8p   as=5.3p   pd=21.52u  ps=32.12u
XP10  nthp  en    vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Threshold diode, a two-device stack in weak inversion, so its gate sits
* near the sink's drain (0.36 V)
XND0  ntnd  nthr  vss   vss  sg13_lv_nmos  w=26u  l=6.5u   ng=4   ad=4.94p  as=6.63p  pd=28.52u  ps=42.12u
XND1  nthr  nthr  ntnd  vss  sg13_lv_nmos  w=26u  l=6.5u   ng=4   ad=4.94p  as=6.63p  pd=28.52u  ps=42.12u

* Clamp while disabled
XN11  nthr  enb   vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
.ends bias
