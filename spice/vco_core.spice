* ------------------------------------------------------------------------------
* vco_core.spice    NMOS cross-coupled pair and tail
* ------------------------------------------------------------------------------

.subckt vco_core outp outn ntail vss

* Cross-coupled pair, 16 fingers of 4 um
* 22 uA/um at ss, -40 C gives gm/ID 11.4 and gm 16 mS a device, 1.6x the
* 10 mS start-up need at Rp 200 ohm. Cgg 1.6 fF/um, Cdd 0.6 fF/um.
XM1  outp  outn  tail  vss  sg13_lv_nmos  w=64u   l=0.13u  ng=16  ad=12.2p  as=13.4p  pd=70.1u  ps=78.7u
XM2  outn  outp  tail  vss  sg13_lv_nmos  w=64u   l=0.13u  ng=16  ad=12.2p  as=13.4p  pd=70.1u  ps=78.7u

* Tail, 70 fingers of 2.5 um by 1 um, 8.75 times the ntail diode
* 3.4 mA at typ with the pair's drains at vdd (3.0 mA at slow, 3.6 mA at
* fast), about 1.1 % sigma with the bias chain. The long fingers halve the
* diode's mismatch at the same 20 uA/um.
XM3  tail  ntail vss   vss  sg13_lv_nmos  w=175u  l=1u     ng=70  ad=33.25p  as=34p  pd=201.6u  ps=207.2u
.ends vco_core
