* ------------------------------------------------------------------------------
* cml2cmos.spice    CML to CMOS converter for the TSPC chain
* ------------------------------------------------------------------------------

.subckt cml2cmos inp inn out ndiv vdd vss

* preamplifier
xrp     vdd an vss     rppd w=1u l=7u                                       $ 1.85 kohm, 0.9 V swing at 500 uA
xrn     vdd ap vss     rppd w=1u l=7u
xm1     an inp src vss sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u                                $ 10 fF on each divider output
xm2     ap inn src vss sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u
xtail   src ndiv vss vss sg13_lv_nmos w=25u l=0.5u ng=10
+       ad=4.75p as=5.5p pd=28.8u ps=34.4u                                $ 500 uA at 20 uA/um

* self-biased slicer
* AC coupling lets the inverter's own threshold set the slicing level, so the
* duty cycle does not follow the preamplifier's common mode.
xcc     an sin         cap_cmim w=6u l=6u                                   $ 54 fF
xrf     b1 sin vss     rhigh w=0.5u l=6.5u                                  $ 21 kohm, settles in 1.3 ns
xp1     b1 sin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
+       ad=2.04p as=2.04p pd=12.68u ps=12.68u
xn1     b1 sin vss vss sg13_lv_nmos w=3u l=0.13u ng=1
+       ad=1.02p as=1.02p pd=6.68u ps=6.68u

* clock driver for the first TSPC stage
xp2     out b1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
+       ad=2.28p as=4.08p pd=12.76u ps=25.36u
xn2     out b1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
+       ad=1.14p as=2.04p pd=6.76u ps=13.36u
.ends cml2cmos
