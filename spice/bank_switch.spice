* ------------------------------------------------------------------------------
* bank_switch.spice    Bank switches with reverse-bias drivers
* ------------------------------------------------------------------------------

.subckt bank_switch xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5
+ band0 band1 band2 band3 band4 band5 vdd vss

* Per bit the gate inverter makes the switch gate (not band) and the
* technique's inverter drives the rhigh bias line (band) through a full-swing
* complement. An off switch has its drain and source pulled to vdd, so its
* junctions stay reverse-biased on the swing. An on switch has its gate at
* vdd and drain and source at vss.
*
* The off gate rests on glow (0.3 vdd) rather than vss. The switch node swings
* about 0.4 V above vdd at code 63, so a gate at vss would see 1.6 V at typ and
* 1.7 V at fast against the 1.5 V that the lv devices allow.
*
* Switch: 5.5 um a unit, for bank Q above 22 at code 0. Every finger has its
* own drain and source area so that the junction load scales with the bit.
* Bias rhigh: 20 kohm, the same on every bit. It sets how fast a switch
* turned off settles (within 100 ppm 79 ns after 32 to 48 at slow, against
* 108 ns in the first cut with 57 kohm), and costs 1.6 % of tank Q at code 63.
* Shunts: an NMOS beside each rhigh, on with the switch, 0.15 um a unit.
* A switch turned on would otherwise conduct only once its drain and source
* have discharged through rhigh, and at slow its half-on resistance stalled
* the oscillation for some 30 ns.
* Switch-node load: every node carries about 2 fF that does not scale with
* its bit (the rhigh end and the switch's own fixed part, because a
* multi-finger device carries less edge capacitance per finger than a single
* finger), and bits 0 to 3 carry another 1.5 fF for the run out of the
* array. With the bank's extraction alone the steps into codes 16, 32 and 48
* came out 24 to 38 % above the LSB step at slow. cap_cmim balance loads of 2,
* 6, 14, 37 and 74 fF on bits 1 to 5, sized from those steps, make each
* node's load scale with its bit again.

* Gate low rail, 0.3 vdd
* The 2 pF cap is sized so that bit 5's gate charge (about 0.25 pC) moves
* the rail by about 0.12 V.
XLR1  vdd    glow   vss   rhigh  w=0.5u  l=25.7u
XLR2  glow   vss    vss   rhigh  w=0.5u  l=11u
XLC   glow   vss    cap_cmim  w=36.5u  l=36.5u

* Bit 0
XG0N  gate0  band0  glow   vss   sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XG0P  gate0  band0  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC0N  comp0  band0  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC0P  comp0  band0  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB0N  bias0  comp0  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB0P  bias0  comp0  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS0   xp0    gate0  xn0   vss   sg13_lv_nmos  w=5.5u  l=0.13u  ng=1  ad=1.87p  as=1.87p  pd=11.68u  ps=11.68u
XRP0  xp0    bias0  vss   rhigh  w=0.5u  l=7.35u
XRN0  xn0    bias0  vss   rhigh  w=0.5u  l=7.35u
XHP0  xp0    gate0  bias0  vss   sg13_lv_nmos  w=0.15u l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XHN0  xn0    gate0  bias0  vss   sg13_lv_nmos  w=0.15u l=0.13u  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
CWP0  xp0    vss      2f       $ wire-load estimate, switch side and the run out of the array
CWN0  xn0    vss      2f       $ wire-load estimate, switch side and the run out of the array

* Bit 1
XG1N  gate1  band1  glow   vss   sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XG1P  gate1  band1  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC1N  comp1  band1  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC1P  comp1  band1  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB1N  bias1  comp1  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB1P  bias1  comp1  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS1   xp1    gate1  xn1   vss   sg13_lv_nmos  w=11u  l=0.13u  ng=2  ad=3.74p  as=3.74p  pd=23.36u  ps=23.36u
XRP1  xp1    bias1  vss   rhigh  w=0.5u  l=7.35u
XRN1  xn1    bias1  vss   rhigh  w=0.5u  l=7.35u
XHP1  xp1    gate1  bias1  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XHN1  xn1    gate1  bias1  vss   sg13_lv_nmos  w=0.3u  l=0.13u  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
CWP1  xp1    vss      2.5f     $ wire-load estimate, switch side and the run out of the array
CWN1  xn1    vss      2.5f     $ wire-load estimate, switch side and the run out of the array
XEP1  xp1   vss    cap_cmim  w=1.16u  l=1.16u    $ 2 fF balance load
XEN1  xn1   vss    cap_cmim  w=1.16u  l=1.16u

* Bit 2
XG2N  gate2  band2  glow   vss   sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XG2P  gate2  band2  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC2N  comp2  band2  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC2P  comp2  band2  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB2N  bias2  comp2  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB2P  bias2  comp2  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS2   xp2    gate2  xn2   vss   sg13_lv_nmos  w=22u  l=0.13u  ng=4  ad=7.48p  as=7.48p  pd=46.72u  ps=46.72u
XRP2  xp2    bias2  vss   rhigh  w=0.5u  l=7.35u
XRN2  xn2    bias2  vss   rhigh  w=0.5u  l=7.35u
XHP2  xp2    gate2  bias2  vss   sg13_lv_nmos  w=0.6u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
XHN2  xn2    gate2  bias2  vss   sg13_lv_nmos  w=0.6u  l=0.13u  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
CWP2  xp2    vss      3.5f     $ wire-load estimate, switch side and the run out of the array
CWN2  xn2    vss      3.5f     $ wire-load estimate, switch side and the run out of the array
XEP2  xp2   vss    cap_cmim  w=2u  l=2u    $ 6 fF balance load
XEN2  xn2   vss    cap_cmim  w=2u  l=2u

* Bit 3
XG3N  gate3  band3  glow   vss   sg13_lv_nmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XG3P  gate3  band3  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC3N  comp3  band3  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC3P  comp3  band3  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB3N  bias3  comp3  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB3P  bias3  comp3  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS3   xp3    gate3  xn3   vss   sg13_lv_nmos  w=44u  l=0.13u  ng=8  ad=14.96p  as=14.96p  pd=93.44u  ps=93.44u
XRP3  xp3    bias3  vss   rhigh  w=0.5u  l=7.35u
XRN3  xn3    bias3  vss   rhigh  w=0.5u  l=7.35u
XHP3  xp3    gate3  bias3  vss   sg13_lv_nmos  w=1.2u  l=0.13u  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
XHN3  xn3    gate3  bias3  vss   sg13_lv_nmos  w=1.2u  l=0.13u  ad=0.408p  as=0.408p  pd=3.08u  ps=3.08u
CWP3  xp3    vss      5.5f     $ wire-load estimate, switch side and the run out of the array
CWN3  xn3    vss      5.5f     $ wire-load estimate, switch side and the run out of the array
XEP3  xp3   vss    cap_cmim  w=3.05u  l=3.05u    $ 14 fF balance load
XEN3  xn3   vss    cap_cmim  w=3.05u  l=3.05u

* Bit 4
XG4N  gate4  band4  glow   vss   sg13_lv_nmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XG4P  gate4  band4  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC4N  comp4  band4  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC4P  comp4  band4  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB4N  bias4  comp4  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB4P  bias4  comp4  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS4   xp4    gate4  xn4   vss   sg13_lv_nmos  w=88u  l=0.13u  ng=16  ad=29.92p  as=29.92p  pd=186.9u  ps=186.9u
XRP4  xp4    bias4  vss   rhigh  w=0.5u  l=7.35u
XRN4  xn4    bias4  vss   rhigh  w=0.5u  l=7.35u
XHP4  xp4    gate4  bias4  vss   sg13_lv_nmos  w=2.4u  l=0.13u  ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u
XHN4  xn4    gate4  bias4  vss   sg13_lv_nmos  w=2.4u  l=0.13u  ad=0.816p  as=0.816p  pd=5.48u  ps=5.48u
CWP4  xp4    vss      8f       $ wire-load estimate, switch side
CWN4  xn4    vss      8f       $ wire-load estimate, switch side
XEP4  xp4   vss    cap_cmim  w=4.97u  l=4.97u    $ 37 fF balance load
XEN4  xn4   vss    cap_cmim  w=4.97u  l=4.97u

* Bit 5
XG5N  gate5  band5  glow   vss   sg13_lv_nmos  w=4u    l=0.13u  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XG5P  gate5  band5  vdd    vdd   sg13_lv_pmos  w=2u    l=0.13u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XC5N  comp5  band5  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XC5P  comp5  band5  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XB5N  bias5  comp5  vss    vss   sg13_lv_nmos  w=0.5u  l=0.13u  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XB5P  bias5  comp5  vdd    vdd   sg13_lv_pmos  w=1u    l=0.13u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XS5   xp5    gate5  xn5   vss   sg13_lv_nmos  w=176u  l=0.13u  ng=32  ad=59.84p  as=59.84p  pd=373.8u  ps=373.8u
XRP5  xp5    bias5  vss   rhigh  w=0.5u  l=7.35u
XRN5  xn5    bias5  vss   rhigh  w=0.5u  l=7.35u
XHP5  xp5    gate5  bias5  vss   sg13_lv_nmos  w=4.8u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
XHN5  xn5    gate5  bias5  vss   sg13_lv_nmos  w=4.8u  l=0.13u  ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u
CWP5  xp5    vss      16f      $ wire-load estimate, switch side
CWN5  xn5    vss      16f      $ wire-load estimate, switch side
XEP5  xp5   vss    cap_cmim  w=7.03u  l=7.03u    $ 74 fF balance load
XEN5  xn5   vss    cap_cmim  w=7.03u  l=7.03u
.ends bank_switch
