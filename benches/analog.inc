* ------------------------------------------------------------------------------
* analog.inc    Bias, tank, carrier path and amplitude blocks
* ------------------------------------------------------------------------------

* The including bench drives vdd, ibias, en, park, vtune, band0 to band5,
* amp0 to amp4 and ref, and loads above.

* Bias and tank
xbias   ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet nthr vdd 0 bias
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
xdet    outp outn pk rep ndet vdd 0                                   amp_detect
xcmp    pk rep ref above ndet nthr vdd 0                              amp_compare
