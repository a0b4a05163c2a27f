* ------------------------------------------------------------------------------
* cml_div2.spice    CML master-slave divide-by-2, tail-less latches
* ------------------------------------------------------------------------------

.subckt cml_div2 inp inn qp qn ndiv vdd vss

* clock bias replica
* The clock devices are the latches' own current sources, so each latch is
* two devices high and keeps its headroom at 1.08 V. A clock pair over a tail
* with its gates near vdd-0.1 V leaves both clock devices on. The gates are
* biased instead from a diode replica fed by ndiv, so the idle current tracks
* the mirror.
xmr     pb ndiv vss vss  sg13_lv_nmos w=5u l=0.5u ng=2
+       ad=0.95p as=1.7p pd=5.76u ps=11.36u                                  $ 100 uA at 20 uA/um
xpr1    pb pb vdd vdd    sg13_lv_pmos w=10u l=0.5u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xpr2    cb pb vdd vdd    sg13_lv_pmos w=10u l=0.5u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmd     cb cb vss vss    sg13_lv_nmos w=1.6u l=0.13u ng=1
+       ad=0.544p as=0.544p pd=3.88u ps=3.88u                               $ 1:5 replica, 0.5 mA a clock device at rest

* clock coupling
xcp     inp ckp          cap_cmim w=8u l=8u                                 $ 96 fF, about 5x the two clock gates
xcn     inn ckn          cap_cmim w=8u l=8u
xrgp    cb ckp vss       rhigh w=0.5u l=6.5u                                $ 21 kohm, corner near 60 MHz
xrgn    cb ckn vss       rhigh w=0.5u l=6.5u

* master, transparent while ckp is high
xrm1    vdd mp vss       rppd w=2u l=2.6u                                   $ 370 ohm
xrm2    vdd mn vss       rppd w=2u l=2.6u
xmd1    mn qn sm vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmd2    mp qp sm vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmx1    mn mp xm vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmx2    mp mn xm vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmc1    sm ckp vss vss   sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u                                $ two on each clock line
xmc2    xm ckn vss vss   sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u

* slave, transparent while ckn is high
xrs1    vdd qp vss       rppd w=2u l=2.6u
xrs2    vdd qn vss       rppd w=2u l=2.6u
xsd1    qn mp ss vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xsd2    qp mn ss vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xsx1    qn qp xs vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xsx2    qp qn xs vss     sg13_lv_nmos w=10u l=0.13u ng=2
+       ad=1.9p as=3.4p pd=10.76u ps=21.36u
xsc1    ss ckn vss vss   sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u
xsc2    xs ckp vss vss   sg13_lv_nmos w=8u l=0.13u ng=2
+       ad=1.52p as=2.72p pd=8.76u ps=17.36u

* wire-load estimate, latch cross-connections
cwmp    mp vss 5f
cwmn    mn vss 5f
cwqp    qp vss 5f
cwqn    qn vss 5f
.ends cml_div2
