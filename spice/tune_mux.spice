* ------------------------------------------------------------------------------
* tune_mux.spice    Park or pass the fine-tune voltage
* ------------------------------------------------------------------------------

.subckt tune_mux vtune park vt vdd vss

* Park inverter
XI1N  parkb park  vss   vss  sg13_lv_nmos  w=1u   l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XI1P  parkb park  vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* Mid-rail divider, 2 x 100 kohm
XR1   vdd   mid   vss   rhigh  w=0.5u  l=36u
XR2   mid   vss   vss   rhigh  w=0.5u  l=36u

* Run gate, vtune to vt
* At ss, -40 C, mid-rail both devices see only 0.54 V of drive, so they are
* made wide to keep the on-resistance and its noise low (about 2 kohm)
XN1   vtune parkb vt    vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8   ad=6.08p  as=7.28p  pd=35u    ps=43.6u
XP1   vtune park  vt    vdd  sg13_lv_pmos  w=64u  l=0.13u  ng=16  ad=12.2p  as=13.4p  pd=70.1u  ps=78.7u

* Park gate, mid to vt
XN2   mid   park  vt    vss  sg13_lv_nmos  w=2u   l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP2   mid   parkb vt    vdd  sg13_lv_pmos  w=4u   l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
.ends tune_mux
