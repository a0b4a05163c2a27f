* ------------------------------------------------------------------------------
* amp_compare.spice    Swing threshold, preamplifier and clocked comparator
* ------------------------------------------------------------------------------

.subckt amp_compare pk rep ref above ndet nthr vdd vss

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------

* rept sits one threshold below the replica, 10.5 uA in 39 kohm
* The sink is half a single device and half a two-device stack, both on the
* stacked diode of nthr. A stack mirrored from the single XN0 reads low at
* slow and high at fast, and a single device mirrored from a stack does the
* opposite, so the halves hold the threshold current within 0.7 % of typ at
* slow and fast (DC runs).
XRT   rep   rept  vss   rppd  w=1u  l=150u
XNT   rept  nthr  vss   vss  sg13_lv_nmos  w=13u   l=13u    ng=2  ad=2.47p  as=4.42p  pd=14.26u  ps=28.52u
XNT0  rtnt  nthr  vss   vss  sg13_lv_nmos  w=13u   l=6.5u   ng=2  ad=2.47p  as=4.42p  pd=14.26u  ps=28.52u
XNT1  rept  nthr  rtnt  vss  sg13_lv_nmos  w=13u   l=6.5u   ng=2  ad=2.47p  as=4.42p  pd=14.26u  ps=28.52u

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* pmos tail line, 10 uA diode
XNQ   pcmp  ndet  vss   vss  sg13_lv_nmos  w=4u    l=2u     ng=2  ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u
XPQ   pcmp  pcmp  vdd   vdd  sg13_lv_pmos  w=4u    l=1u     ng=2  ad=0.68p  as=1.36p  pd=4.68u  ps=9.36u

* Tail, 20 uA
XPT   tail  pcmp  vdd   vdd  sg13_lv_pmos  w=8u    l=1u     ng=4  ad=1.36p  as=2.04p  pd=9.36u  ps=14.04u

* Input pair, wells on the tail
* Large for offset, weak inversion at 10 uA a side
XPA   oa    pk    tail  tail sg13_lv_pmos  w=8u    l=1u     ng=4  ad=1.36p  as=2.04p  pd=9.36u  ps=14.04u
XPB   ob    rept  tail  tail sg13_lv_pmos  w=8u    l=1u     ng=4  ad=1.36p  as=2.04p  pd=9.36u  ps=14.04u

* Loads, 45 kohm, outputs near 0.45 V
XRA   oa    vss   vss   rppd  w=0.5u  l=87u
XRB   ob    vss   vss   rppd  w=0.5u  l=87u

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* Evaluates while ref is low, so that its result stands before the logic
* samples it on the next rising edge
XC1N  refb  ref   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC1P  refb  ref   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XC2N  clk   refb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XC2P  clk   refb  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* ------------------------------------------------------------------------------
* StrongARM latch, pmos input
* ------------------------------------------------------------------------------

XST   stail clk   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XS1   x1    oa    stail vdd  sg13_lv_pmos  w=2u    l=0.25u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XS2   x2    ob    stail vdd  sg13_lv_pmos  w=2u    l=0.25u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XS3   out1  out2  x1    vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XS4   out2  out1  x2    vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XS5   out1  out2  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS6   out2  out1  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Reset while ref is high
XR1   out1  clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XR2   out2  clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XR3   x1    clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XR4   x2    clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* out2 rises when pk lies below rept, a swing above the threshold. Both
* outputs rest low during reset, so the NOR latch holds.
XL1P  l1    qb    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XL2P  q     out1  l1    vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XL1N  q     qb    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XL2N  q     out1  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XL3P  l2    q     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XL4P  qb    out2  l2    vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XL3N  qb    q     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XL4N  qb    out2  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* Output inverter, with a copy on q so that both latch nodes see one load
XON   above qb    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XOP   above qb    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XDN   qd    q     vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XDP   qd    q     vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* wire-load estimates, latch nodes and the output route
cw1   out1  vss   1f
cw2   out2  vss   1f
cwa   above vss   3f
.ends amp_compare
