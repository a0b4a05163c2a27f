* ------------------------------------------------------------------------------
* amp_detect.spice    Tank valley detector and its replica
* ------------------------------------------------------------------------------

.subckt amp_detect outp outn pk rep ndet vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* pmos gate line
XNL   pdet  ndet  vss   vss  sg13_lv_nmos  w=2u    l=2u     ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ one ndet finger, 5 uA
XPL   pdet  pdet  vdd   vdd  sg13_lv_pmos  w=2u    l=2u     ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* Hold pull-up, 1 uA
XPS   pk    pdet  vdd   vdd  sg13_lv_pmos  w=0.4u  l=2u     ad=0.14p  as=0.14p  pd=1.5u   ps=1.5u

* Replica pull-up, 20 uA
* amp_compare draws its 10.5 uA threshold current out of rep, so the
* replica itself carries about 9.5 uA.
XPU   rep   pdet  vdd   vdd  sg13_lv_pmos  w=8u    l=2u     ng=4  ad=1.52p  as=2.12p  pd=9.52u  ps=14.24u

* Gate bias, 0.22 vdd
XRB1  vdd   vb    vss   rhigh  w=0.5u  l=102u                               $ 280 kohm
XRB2  vb    vss   vss   rhigh  w=0.5u  l=29u                                $ 80 kohm
XCB   vb    vss   cap_cmim  w=8u  l=8u                                      $ 100 fF

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------

* Coupling caps, bottom plate on the tank side
XCP   gp    outp  cap_cmim  w=6u  l=6u                                      $ 55 fF
XCN   gn    outn  cap_cmim  w=6u  l=6u

* Gate bias resistors, 100 kohm
XRP   gp    vb    vss   rhigh  w=0.5u  l=36u
XRN   gn    vb    vss   rhigh  w=0.5u  l=36u

* Valley followers, wells on the hold node so that the level has no body effect
XFP   vss   gp    pk    pk   sg13_lv_pmos  w=1u    l=0.5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XFN   vss   gn    pk    pk   sg13_lv_pmos  w=1u    l=0.5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* Replica, the followers' conduction density at the valleys
XFR   vss   vb    rep   rep  sg13_lv_pmos  w=4u    l=0.5u   ng=4  ad=0.68p  as=1.02p  pd=5.36u  ps=8.04u

* Hold capacitor
XCH   pk    vss   cap_cmim  w=10u  l=10u                                    $ 150 fF

* wire-load estimates, well to substrate of each follower and the tank runs
cwk   pk    vss   2f
cwr   rep   vss   2f
cwp   outp  vss   0.5f
cwn   outn  vss   0.5f
.ends amp_detect
