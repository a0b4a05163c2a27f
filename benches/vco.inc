* ------------------------------------------------------------------------------
* vco.inc    Bias, tank, core and carrier load for VCO testbenches
* ------------------------------------------------------------------------------

* The testbench drives vdd, ibias, en, park, vtune and band0 to band5. The
* tail DAC's lines are driven here from .param amp, which a bench or a row's
* at may set (16 is the tail current with amp_en low). The amplitude detector
* and comparator load the tank as they do in MANOR.

.param amp=16

* Tail DAC code
vamp0   amp0_in 0 {vdd*(floor(amp/1)  - 2*floor(amp/2))}
vamp1   amp1_in 0 {vdd*(floor(amp/2)  - 2*floor(amp/4))}
vamp2   amp2_in 0 {vdd*(floor(amp/4)  - 2*floor(amp/8))}
vamp3   amp3_in 0 {vdd*(floor(amp/8)  - 2*floor(amp/16))}
vamp4   amp4_in 0 {vdd*(floor(amp/16) - 2*floor(amp/32))}
ramp0   amp0_in amp0 50
ramp1   amp1_in amp1 50
ramp2   amp2_in amp2 50
ramp3   amp3_in amp3 50
ramp4   amp4_in amp4 50

* Bias and tank
xbias   ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet vdd 0  bias
xcoil   outp outn vdd                                                 coil
xcore   outp outn ntail 0                                             vco_core
xarray  outp outn xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5 0   cap_array
xbank   xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5
+       band0 band1 band2 band3 band4 band5 vdd 0                     bank_switch
xvar    outp outn vt vdd 0                                            varactor
xmux    vtune park vt vdd 0                                           tune_mux

* Carrier path, with a second divider standing for the next stage's input
xbuf    outp outn carp carn nbuf vdd 0                                cml_buffer
xdiv    carp carn halfp halfn ndiv vdd 0                              cml_div2
xnext   carp carn nextp nextn ndiv vdd 0                              cml_div2
+       rload=3.5u wpair=10u wclock=14u wcouple=8u nmirror=2

* Amplitude detector and comparator
* The comparator's clock is held high, in reset, because no bench that
* includes this file reads its decision. The tank sees only the detector,
* whose load does not depend on the clock, and the 40 MHz edges would only
* add time points to every run.
xdet    outp outn pk rep ndet vdd 0                                   amp_detect
xcmp    pk rep ref above ndet vdd 0                                   amp_compare
vref    ref_in 0 {vdd}
rref    ref_in ref 50

* above drives one logic input and its route
xlogicp logic above vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlogicn logic above 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cabove  above 0 10f
