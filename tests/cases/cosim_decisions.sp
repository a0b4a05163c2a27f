Logic through d_cosim, first decisions in test mode
* ------------------------------------------------------------------------------
* cosim_decisions.sp    First two decisions of manor_logic through d_cosim
* ------------------------------------------------------------------------------

.param vdd = 1.2
.include manor_logic_cosim.spice
.param amplitude = 0 stop = 700n

vdd vdd 0 {vdd}

* Clocks through 50 ohm with 100 ps edges, div64 at 180 MHz
vref  refs 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rref  refs ref 50
vdiv  divs 0 pulse(0 {vdd} 1.3n 100p 100p 2.678n 5.5556n)
rdiv  divs div64 50
cref  ref 0 5f
cdiv  div64 0 5f

* en rises 10 ns into the run, test mode
ven   ens 0 pwl(0 0 10n 0 10.1n {vdd})
ren   ens en 1k
vtest test 0 {vdd}

* Amplitude search off, or on with the comparator reading below the target
vampen ampens 0 {vdd*amplitude}
rampen ampens amp_en 1k
vabove aboves 0 0
rabove aboves above 1k

* Target 1036 (10.36 GHz): 18 counts x 64 = 1152 is above, so bit 5 clears
vt0  target0  0 0
vt1  target1  0 0
vt2  target2  0 {vdd}
vt3  target3  0 {vdd}
vt4  target4  0 0
vt5  target5  0 0
vt6  target6  0 0
vt7  target7  0 0
vt8  target8  0 0
vt9  target9  0 0
vt10 target10 0 {vdd}

xlogic ref en test amp_en target0 target1 target2 target3 target4 target5 target6 target7
+ target8 target9 target10 div64 above band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4
+ park done gate vdd 0 manor_logic_cosim
.csparam stop = {stop}

.control
save v(ref) v(div64) v(en) v(gate) v(park) v(done) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
+ v(amp0) v(amp1) v(amp2) v(amp3) v(amp4)
tran 20p $&stop 0 50p
wrdata cosim_decisions.txt v(ref) v(div64) v(en) v(gate) v(park) v(done) v(band0) v(band1) v(band2) v(band3)
+ v(band4) v(band5) v(amp0) v(amp1) v(amp2) v(amp3) v(amp4)
.endc

.end
