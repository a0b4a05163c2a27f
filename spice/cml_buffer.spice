* ------------------------------------------------------------------------------
* cml_buffer.spice    Carrier buffer, resistor-loaded NMOS pair
* ------------------------------------------------------------------------------

.subckt cml_buffer outp outn carp carn nbuf vdd vss

* loads
* rppd is used in place of rhigh. At 260 ohm/sq it makes 120 ohm in a short
* body, and it spreads +/-10 % with a TC of 170 ppm/K where rhigh spreads
* +/-25 % with -2300 ppm/K. Each output carries about 83 fF (next divider
* 35.5 fF, first divider 20 fF, wire and the pair's drains), so 120 ohm holds
* the output pole at 17 GHz at typ and 5 mA gives 0.6 V of full swing.
xrp     vdd carn vss   rppd w=7u l=2.96u                                    $ 120 ohm, 0.71 mA/um switched
xrn     vdd carp vss   rppd w=7u l=2.96u

* input pair on the tank
* The pair keeps its size, and so its load on the tank. At 5 mA it runs at
* 104 uA/um when balanced (gm/ID near 5.5), so it still switches fully from
* the 0.5 V swing of the low codes.
xm1     carn outp src vss  sg13_lv_nmos w=24u l=0.13u ng=6
+       ad=4.56p as=5.76p pd=26.28u ps=34.88u                               $ 45 fF a side at 10 GHz, Miller included
xm2     carp outn src vss  sg13_lv_nmos w=24u l=0.13u ng=6
+       ad=4.56p as=5.76p pd=26.28u ps=34.88u

* tail
* The tail's fingers are 2.5 um wide like the bias diode, because 10 um
* fingers run 17 % above the mirror ratio.
xtail   src nbuf vss vss   sg13_lv_nmos w=250u l=0.5u ng=100
+       ad=47.5p as=48.25p pd=288u ps=293.6u                                $ 5 mA at 20 uA/um

* wire-load estimate, output route to both divider inputs
cwp     carp vss 10f
cwn     carn vss 10f
.ends cml_buffer
