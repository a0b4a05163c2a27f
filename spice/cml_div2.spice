* ------------------------------------------------------------------------------
* cml_div2.spice    CML master-slave divide-by-2, tail-less latches
* ------------------------------------------------------------------------------

* The defaults size the first divider, which takes the carrier (8.8 to
* 12.5 GHz). The second divider takes 4.4 to 6.3 GHz and is instanced with
* rload=8u wpair=8u wclock=6u. With the first sizing its latches lose their
* state within the longer phases at ss, 85 C, so the second sizing trades
* speed for latch gain, with 1.07 kohm loads and 300 uA a clock device.
.subckt cml_div2 inp inn qp qn ndiv vdd vss rload=3.5u wpair=10u wclock=14u

* ------------------------------------------------------------------------------
* Clock bias
* ------------------------------------------------------------------------------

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
xmd     cb cb vss vss    sg13_lv_nmos w=2u l=0.13u ng=1
+       ad=0.68p as=0.68p pd=4.68u ps=4.68u                                 $ 50 uA/um, 700 uA a default clock device

* clock coupling
xcp     inp ckp          cap_cmim w=8u l=8u                                 $ 96 fF, 1.7x the two default clock gates
xcn     inn ckn          cap_cmim w=8u l=8u
xrgp    cb ckp vss       rhigh w=0.5u l=6.5u                                $ 21 kohm, corner near 80 MHz
xrgn    cb ckn vss       rhigh w=0.5u l=6.5u

* ------------------------------------------------------------------------------
* Master, transparent while ckp is high
* ------------------------------------------------------------------------------

xrm1    vdd mp vss       rppd w=2u l={rload}                                $ 487 ohm by default
xrm2    vdd mn vss       rppd w=2u l={rload}
xmd1    mn qn sm vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}  $ 35 uA/um when balanced
xmd2    mp qp sm vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xmx1    mn mp xm vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xmx2    mp mn xm vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xmc1    sm ckp vss vss   sg13_lv_nmos w={wclock} l=0.13u ng=2
+       ad={0.19u*wclock} as={0.34u*wclock} pd={wclock+0.76u} ps={2*wclock+1.36u}
xmc2    xm ckn vss vss   sg13_lv_nmos w={wclock} l=0.13u ng=2
+       ad={0.19u*wclock} as={0.34u*wclock} pd={wclock+0.76u} ps={2*wclock+1.36u}

* ------------------------------------------------------------------------------
* Slave, transparent while ckn is high
* ------------------------------------------------------------------------------

xrs1    vdd qp vss       rppd w=2u l={rload}
xrs2    vdd qn vss       rppd w=2u l={rload}
xsd1    qn mp ss vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xsd2    qp mn ss vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xsx1    qn qp xs vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xsx2    qp qn xs vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}
xsc1    ss ckn vss vss   sg13_lv_nmos w={wclock} l=0.13u ng=2
+       ad={0.19u*wclock} as={0.34u*wclock} pd={wclock+0.76u} ps={2*wclock+1.36u}
xsc2    xs ckp vss vss   sg13_lv_nmos w={wclock} l=0.13u ng=2
+       ad={0.19u*wclock} as={0.34u*wclock} pd={wclock+0.76u} ps={2*wclock+1.36u}

* wire-load estimate, latch cross-connections
cwmp    mp vss 5f
cwmn    mn vss 5f
cwqp    qp vss 5f
cwqn    qn vss 5f
.ends cml_div2
