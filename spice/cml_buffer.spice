* ------------------------------------------------------------------------------
* cml_buffer.spice    Carrier buffer, resistor-loaded NMOS pair
* ------------------------------------------------------------------------------

.subckt cml_buffer outp outn carp carn nbuf vdd vss

* loads
* rppd is used in place of rhigh. At 260 ohm/sq it makes 100 ohm in a short
* body 8 um wide for 3 mA a side, and it spreads +/-10 % with a TC of 170 ppm/K
* where rhigh spreads +/-25 % with -2300 ppm/K.
xrp     vdd carn vss   rppd w=8u l=2.8u                                     $ 100 ohm
xrn     vdd carp vss   rppd w=8u l=2.8u                                     $ 100 ohm

* input pair on the tank
xm1     carn outp src vss  sg13_lv_nmos w=24u l=0.13u ng=6
+       ad=4.56p as=5.76p pd=26.28u ps=34.88u                               $ 46 fF a side at 10 GHz, Miller included
xm2     carp outn src vss  sg13_lv_nmos w=24u l=0.13u ng=6
+       ad=4.56p as=5.76p pd=26.28u ps=34.88u

* tail
* The tail's fingers are 2.5 um wide like the bias diode, because 10 um
* fingers run 17 % above the mirror ratio.
xtail   src nbuf vss vss   sg13_lv_nmos w=300u l=0.5u ng=120
+       ad=57p as=57.75p pd=345.6u ps=351.2u                                $ 6 mA at 20 uA/um

* wire-load estimate, output route to both divider inputs
cwp     carp vss 10f
cwn     carn vss 10f
.ends cml_buffer
