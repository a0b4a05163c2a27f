* ------------------------------------------------------------------------------
* cml_div2.spice    CML master-slave divide-by-2, tail-less latches
* ------------------------------------------------------------------------------

* The defaults size the first divider, which takes the carrier (8.8 to
* 12.5 GHz), at 400 uA a clock device. The second divider takes 4.4 to
* 6.3 GHz and is instanced with rload=14u wpair=5.3u wclock=4u wcouple=4u.
* With the first sizing its latches lose their state within the longer
* phases at ss, 85 C, so the second sizing trades speed for latch gain, with
* 1.85 kohm loads and 200 uA a clock device. Both keep the pair density
* (35 and 19 uA/um when balanced) of the sizings before the power cut, with
* every width and current scaled down.
*
* The second divider's loads are 14 um long, not 12 um. With 12 um they
* fell to 1.40 kohm on the bcs rppd sheet, and at ss, 1.08 V, 85 C its
* latches settled at balance and stopped dividing at both band ends.
*
* The testbenches' stand-in for the next divider keeps that earlier first
* sizing: rload=3.5u wpair=10u wclock=14u wcouple=8u nmirror=2.
.subckt cml_div2 inp inn qp qn ndiv vdd vss rload=6.1u wpair=5.8u wclock=8u wcouple=6u
+       nmirror=1

* ------------------------------------------------------------------------------
* Clock bias
* ------------------------------------------------------------------------------

* The clock devices are the latches' own current sources, so each latch is
* two devices high and keeps its headroom at 1.08 V. A clock pair over a tail
* with its gates near vdd-0.1 V leaves both clock devices on. The gates are
* biased instead from a diode replica fed by ndiv, so the idle current tracks
* the mirror. nmirror is 1 (50 uA) or 2 (100 uA) and sets only the replica's
* current, since the diode keeps 50 uA/um either way.
xmr     pb ndiv vss vss  sg13_lv_nmos w={nmirror*2.5u} l=0.5u ng={nmirror}
+       ad={nmirror>1 ? 0.95p : 0.85p} as={nmirror>1 ? 1.7p : 0.85p}
+       pd={nmirror>1 ? 5.76u : 5.68u} ps={nmirror>1 ? 11.36u : 5.68u}  $ copy of the ndiv diode
xpr1    pb pb vdd vdd    sg13_lv_pmos w={nmirror*5u} l=0.5u ng={nmirror}
+       ad={nmirror>1 ? 1.9p : 1.7p} as={nmirror>1 ? 3.4p : 1.7p}
+       pd={nmirror>1 ? 10.76u : 10.68u} ps={nmirror>1 ? 21.36u : 10.68u}
xpr2    cb pb vdd vdd    sg13_lv_pmos w={nmirror*5u} l=0.5u ng={nmirror}
+       ad={nmirror>1 ? 1.9p : 1.7p} as={nmirror>1 ? 3.4p : 1.7p}
+       pd={nmirror>1 ? 10.76u : 10.68u} ps={nmirror>1 ? 21.36u : 10.68u}
xmd     cb cb vss vss    sg13_lv_nmos w={nmirror*1u} l=0.13u ng=1
+       ad={nmirror*0.34p} as={nmirror*0.34p}
+       pd={nmirror*2u+0.68u} ps={nmirror*2u+0.68u}                        $ 50 uA/um, 400 uA a default clock device

* clock coupling
xcp     inp ckp          cap_cmim w={wcouple} l={wcouple}                   $ 54 fF, 1.7x the two default clock gates
xcn     inn ckn          cap_cmim w={wcouple} l={wcouple}
xrgp    cb ckp vss       rhigh w=0.5u l=6.5u                                $ 21 kohm, corner near 140 MHz
xrgn    cb ckn vss       rhigh w=0.5u l=6.5u

* ------------------------------------------------------------------------------
* Master, transparent while ckp is high
* ------------------------------------------------------------------------------

xrm1    vdd mp vss       rppd w=2u l={rload}                                $ 826 ohm by default
xrm2    vdd mn vss       rppd w=2u l={rload}
xmd1    mn qn sm vss     sg13_lv_nmos w={wpair} l=0.13u ng=2
+       ad={0.19u*wpair} as={0.34u*wpair} pd={wpair+0.76u} ps={2*wpair+1.36u}  $ 35 uA/um when balanced, gm/ID near 9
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
