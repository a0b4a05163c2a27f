* ------------------------------------------------------------------------------
* manor.spice    MANOR top level and its analog core
* ------------------------------------------------------------------------------

.include ../rtl/manor_logic_cosim.spice

* ------------------------------------------------------------------------------
* Analog core: bias, tank, pair, carrier path and divider chain
* ------------------------------------------------------------------------------

.subckt manor_analog vdd vss ibias vtune en park ref band0 band1 band2 band3 band4 band5
+ amp0 amp1 amp2 amp3 amp4 carp carn div64 above

* bias
xbias   ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet nthr vdd vss bias

* tank and pair
xcoil   outp outn vdd                                               coil
xcore   outp outn ntail vss                                         vco_core
xarray  outp outn xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5 vss  cap_array
xbank   xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5
+       band0 band1 band2 band3 band4 band5 vdd vss                 bank_switch
xvar    outp outn vt vdd vss                                        varactor
xmux    vtune park vt vdd vss                                       tune_mux

* swing detector and comparator
xdet    outp outn pk rep ndet vdd vss                               amp_detect
xcmp    pk rep ref above ndet nthr vdd vss                          amp_compare

* carrier path
xbuf    outp outn carp carn nbuf vdd vss                            cml_buffer
xdiv    carp carn half_p half_n ndiv vdd vss                        cml_div2
xdiv4   half_p half_n quarter_p quarter_n ndiv vdd vss              cml_div2
+       rload=14u wpair=5.3u wclock=4u wcouple=4u
xconv   quarter_p quarter_n div4 ndiv vdd vss                       cml2cmos

* divide by 16 in four TSPC stages
* A second CML stage ahead of them keeps the first TSPC stage at or under
* 3.2 GHz. No TSPC stage fed from the converter toggles at 6.3 GHz at ss,
* 1.08 V, -40 C.
xtspc1  div4  div8  vdd vss                                         tspc_div2
xtspc2  div8  div16 vdd vss                                         tspc_div2
xtspc3  div16 div32 vdd vss                                         tspc_div2
xtspc4  div32 div64 vdd vss                                         tspc_div2
.ends manor_analog

* ------------------------------------------------------------------------------
* Top level, pins as in the datasheet
* ------------------------------------------------------------------------------

.subckt manor vdd vss ibias vtune ref en test amp_en
+ target0 target1 target2 target3 target4 target5 target6 target7 target8 target9 target10
+ carp carn div64 band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4 done

xanalog vdd vss ibias vtune en park ref band0 band1 band2 band3 band4 band5
+       amp0 amp1 amp2 amp3 amp4 carp carn div64 above manor_analog

* gate is a verification output of the cosimulated logic
xlogic  ref en test amp_en target0 target1 target2 target3 target4 target5 target6
+       target7 target8 target9 target10 div64 above band0 band1 band2 band3 band4
+       band5 amp0 amp1 amp2 amp3 amp4 park done gate vdd vss manor_logic_cosim
.ends manor
