* ------------------------------------------------------------------------------
* vco_core.spice    NMOS cross-coupled pair and tail
* ------------------------------------------------------------------------------

.subckt vco_core outp outn ntail vss

* Cross-coupled pair, 16 fingers of 4 um
* 22 uA/um at ss, -40 C gives gm/ID 11.4 and gm 16 mS a device, 1.6x the
* 10 mS start-up need at Rp 200 ohm. Cgg 1.6 fF/um, Cdd 0.6 fF/um.
XM1  outp  outn  tail  vss  sg13_lv_nmos  w=64u   l=0.13u  ng=16  ad=12.2p  as=13.4p  pd=70.1u  ps=78.7u
XM2  outn  outp  tail  vss  sg13_lv_nmos  w=64u   l=0.13u  ng=16  ad=12.2p  as=13.4p  pd=70.1u  ps=78.7u

* Tail, 2.8 mA at 20 uA/um from the ntail line
* Trimmed from 3 mA to hold the top code's swing under 1.2 V at ff, 85 C
XM3  tail  ntail vss   vss  sg13_lv_nmos  w=140u  l=0.5u   ng=10  ad=26.6p  as=30.8p  pd=144u   ps=172u
.ends vco_core
