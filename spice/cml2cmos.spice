* ------------------------------------------------------------------------------
* cml2cmos.spice    CML to CMOS converter for the TSPC chain
* ------------------------------------------------------------------------------

.subckt cml2cmos inp inn out ndiv vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Every gain stage is an inverter whose two gates are AC-coupled and biased
* apart, so that both devices keep overdrive at ss, 1.08 V, -40 C, where
* Vtn + |Vtp| is close to vdd and a self-biased inverter starves.

* pmos gate line
xmr     pb ndiv vss vss  sg13_lv_nmos w=2.5u  l=0.5u  ng=1
+       ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u                              $ 50 uA at 20 uA/um
xpr     pb pb vdd vdd    sg13_lv_pmos w=1.25u l=0.13u ng=1
+       ad=0.425p as=0.425p pd=3.18u  ps=3.18u                              $ 40 uA/um in every stage pmos

* nmos gate line for the last stage
xpq     nb pb vdd vdd    sg13_lv_pmos w=2u    l=0.13u ng=1
+       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u                              $ one finger of xp3
xnq     nb nb vss vss    sg13_lv_nmos w=1.25u l=0.13u ng=1
+       ad=0.425p as=0.425p pd=3.18u  ps=3.18u                              $ one finger of xn3

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------

* stage 1
xc1n    inp g1n          cap_cmim w=5u l=5u                                 $ 37 fF, 8x the gate
xc1p    inp g1p          cap_cmim w=5u l=5u
xr1n    o1 g1n vss       rhigh w=0.5u l=6.5u                                $ 21 kohm self-bias
xr1p    pb g1p vss       rhigh w=0.5u l=6.5u
xn1     o1 g1n vss vss   sg13_lv_nmos w=2u    l=0.13u ng=2
+       ad=0.34p  as=0.68p  pd=2.68u  ps=5.36u
xp1     o1 g1p vdd vdd   sg13_lv_pmos w=3.2u  l=0.13u ng=2
+       ad=0.544p as=1.09p  pd=3.88u  ps=7.76u                              $ 130 uA, ft above 20 GHz at ss

* inn load, a copy of the stage 1 input
* It keeps the divider's two outputs equally loaded, so its crossings stay
* centred.
xc0n    inn g0n          cap_cmim w=5u l=5u
xc0p    inn g0p          cap_cmim w=5u l=5u
xr0n    o1 g0n vss       rhigh w=0.5u l=6.5u
xr0p    pb g0p vss       rhigh w=0.5u l=6.5u
xn0     vss g0n vss vss  sg13_lv_nmos w=2u    l=0.13u ng=2
+       ad=0.34p  as=0.68p  pd=2.68u  ps=5.36u
xp0     vdd g0p vdd vdd  sg13_lv_pmos w=3.2u  l=0.13u ng=2
+       ad=0.544p as=1.09p  pd=3.88u  ps=7.76u

* stage 2
xc2n    o1 g2n           cap_cmim w=4u l=4u                                 $ 24 fF
xc2p    o1 g2p           cap_cmim w=4u l=4u
xr2n    o2 g2n vss       rhigh w=0.5u l=6.5u
xr2p    pb g2p vss       rhigh w=0.5u l=6.5u
xn2     o2 g2n vss vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
+       ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u                              $ fan-out 0.75 for gain
xp2     o2 g2p vdd vdd   sg13_lv_pmos w=2.4u  l=0.13u ng=1
+       ad=0.816p as=0.816p pd=5.48u  ps=5.48u

* stage 3, slicer
* Its nmos gate is biased from the nb replica rather than from its own output,
* so the stage crosses at the mean of its input and the clock leaves with a
* duty cycle near 50 % at every corner.
xc3n    o2 g3n           cap_cmim w=3u l=3u                                 $ 13.5 fF
xc3p    o2 g3p           cap_cmim w=3u l=3u
xr3n    nb g3n vss       rhigh w=0.5u l=6.5u
xr3p    pb g3p vss       rhigh w=0.5u l=6.5u
xn3     o3 g3n vss vss   sg13_lv_nmos w=2.5u  l=0.13u ng=2
+       ad=0.425p as=0.85p  pd=3.18u  ps=6.36u                              $ rail to rail into fan-out 1.8
xp3     o3 g3p vdd vdd   sg13_lv_pmos w=4u    l=0.13u ng=2
+       ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------

* Fan-out 2 a stage. Edges at ss, 1.08 V, -40 C degrade above that.
xn4     o4 o3 vss vss    sg13_lv_nmos w=1.5u  l=0.13u ng=1
+       ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xp4     o4 o3 vdd vdd    sg13_lv_pmos w=3u    l=0.13u ng=1
+       ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u
xn5     o5 o4 vss vss    sg13_lv_nmos w=3u    l=0.13u ng=2
+       ad=0.51p  as=1.02p  pd=3.68u  ps=7.36u
xp5     o5 o4 vdd vdd    sg13_lv_pmos w=6u    l=0.13u ng=2
+       ad=1.02p  as=2.04p  pd=6.68u  ps=13.4u
xn6     out o5 vss vss   sg13_lv_nmos w=6u    l=0.13u ng=2
+       ad=1.02p  as=2.04p  pd=6.68u  ps=13.4u                              $ 14 um of TSPC clock gates
xp6     out o5 vdd vdd   sg13_lv_pmos w=12u   l=0.13u ng=2
+       ad=2.04p  as=4.08p  pd=12.7u  ps=25.4u
.ends cml2cmos
