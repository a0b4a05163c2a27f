* ------------------------------------------------------------------------------
* varactor.spice    Three-section AC-coupled accumulation varactor
* ------------------------------------------------------------------------------

.subckt varactor outp outn vt vdd vss

* Each section is biased from its own tap, so the three C-V steps sit at
* staggered points of the tune range and add to a near-straight curve. The
* taps are fractions of vdd (0, 0.25, 0.5), which makes the slope scale
* with 1/vdd and holds KVCO down at the fast corner. About 35 fF/V a side
* mean over 0.2 V to vdd-0.2 V at ss, 88 fF a side at mid-rail.

* Tap divider, 5 kohm
* Kept stiff (under 1 kohm at a tap) so that the taps do not sag while the
* gates recharge after a step of vt or the onset of oscillation. The lowest
* section is biased from vss itself.
XRD1  vss   tap2  vss   rhigh  w=4u  l=3.52u
XRD2  tap2  tap3  vss   rhigh  w=4u  l=3.52u
XRD3  tap3  vdd   vss   rhigh  w=4u  l=7.16u

* Varactor pairs, wells on vt
XV1   gp1   vt    gn1   vss  sg13_hv_svaricap  l=0.6u  w=9.74u  Nx=2
XV2   gp2   vt    gn2   vss  sg13_hv_svaricap  l=0.6u  w=9.74u  Nx=2
XV3   gp3   vt    gn3   vss  sg13_hv_svaricap  l=0.6u  w=9.74u  Nx=2

* Coupling caps, 120 fF
* The bottom plate (second node) sits on the tank side, where its 2.6 fF to
* the substrate is swamped, rather than on the gate, where it dilutes the slope.
XCP1  gp1   outp  cap_cmim  w=8.94u  l=8.94u
XCN1  gn1   outn  cap_cmim  w=8.94u  l=8.94u
XCP2  gp2   outp  cap_cmim  w=8.94u  l=8.94u
XCN2  gn2   outn  cap_cmim  w=8.94u  l=8.94u
XCP3  gp3   outp  cap_cmim  w=8.94u  l=8.94u
XCN3  gn3   outn  cap_cmim  w=8.94u  l=8.94u

* Gate bias resistors, 5 kohm
* Their noise moves the varactor directly, and they set the time constant
* that a step of vt settles through, so they are kept small. The tank loss
* they add (about 3 kohm a side, Q down about 3 %) is accepted.
XRP1  gp1   vss   vss   rhigh  w=0.5u  l=1.58u
XRN1  gn1   vss   vss   rhigh  w=0.5u  l=1.58u
XRP2  gp2   tap2  vss   rhigh  w=0.5u  l=1.58u
XRN2  gn2   tap2  vss   rhigh  w=0.5u  l=1.58u
XRP3  gp3   tap3  vss   rhigh  w=0.5u  l=1.58u
XRN3  gn3   tap3  vss   rhigh  w=0.5u  l=1.58u
.ends varactor
