MANOR amplitude trip testbench
* ------------------------------------------------------------------------------
* trip.sp    Swing at which detector and comparator trip
* ------------------------------------------------------------------------------

* The drive's peak differential amplitude ramps through the expected trip,
* 1.0 V times the threshold resistor's corner ratio, and each comparator
* decision is read at the next rising ref edge. With settle = 1 the amplitude
* then steps down and back up by one DAC step's swing, for the hold node's
* settling. The ramp holds nine decisions 1 % apart from -4 % to +4 %, so
* the trip is read to +/-0.5 %.
.param ftank=10.5e9 sheet_typ=260 settle=0
.param start=30n ramp=226n hold=110n span=0.045 step=0.05
.param spread={span} ramp_time={ramp} settling={settle}
.param centre={rsh_rppd / sheet_typ}
.param low={centre * (1 - spread)} high={centre * (1 + spread)}
.param t1={start + ramp_time} t2={t1 + hold} t3={t2 + hold}
.csparam tstop={settling > 0.5 ? t3 : t1} supply={vdd} sheet={rsh_rppd} typical_sheet={sheet_typ}
.csparam frequency={ftank} ramp_start={start} ramp_stop={t1} step_up={t2} step_stop={t3}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50

* tail DAC at 16
vamp0   amp0_in 0 0
vamp4   amp4_in 0 {vdd}
ramp0   amp0_in amp0 50
ramp1   amp0_in amp1 50
ramp2   amp0_in amp2 50
ramp3   amp0_in amp3 50
ramp4   amp4_in amp4 50

xbias   ibias en amp0 amp1 amp2 amp3 amp4 ntail nbuf ndiv ndet nthr vdd 0 bias

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------

* Envelope in volts of peak differential swing
venv    env 0 PWL(0 {low} {start} {low} {t1} {high} {t1 + 10p} {high * (1 - step)}
+                 {t2} {high * (1 - step)} {t2 + 10p} {high})
renv    env 0 1meg

* Each tank side swings half the envelope about vdd, through the tank's own
* impedance at resonance, about 100 ohm a side at code 32
bsp     sp 0 V = v(vdd) + 0.5 * v(env) * sin(2 * pi * ftank * time)
bsn     sn 0 V = v(vdd) - 0.5 * v(env) * sin(2 * pi * ftank * time)
rsp     sp outp 100
rsn     sn outn 100

* ------------------------------------------------------------------------------
* Detector, comparator and their loads
* ------------------------------------------------------------------------------

xdet    outp outn pk rep ndet vdd 0                                   amp_detect
xcmp    pk rep ref above ndet nthr vdd 0                              amp_compare

* 40 MHz reference, 100 ps edges
vref    ref_in 0 PULSE(0 {vdd} 5n 100p 100p 12.4n 25n)
rref    ref_in ref 50
cref    ref 0 20f

* above drives one logic input and its route
xlp     logic above vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xln     logic above 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire   above 0 10f

* Reference copy of the threshold resistor without mismatch, for its ratio
xruler  ruler 0 0 rppd w=1u l=150u mm_ok=0
iruler  0 ruler 10u

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* 8 ps steps read the detector's output within 0.03 % of a 4 ps run.
.control
set wr_singlescale
op
let ruler_hot = v(ruler)
set ruler_hot = "$&ruler_hot"
save v(outp) v(outn) v(sp) v(sn) v(pk) v(rep) v(env) v(ref) v(above)
tran 8p $&tstop 0 8p
wrdata trip.txt v(env) v(ref) v(above) v(pk) v(rep) v(sp) v(outp) v(sn) v(outn)
destroy all

* Ratio of the threshold resistor to its typical value at 27 C
option temp=27
save all
op
let ruler_room = v(ruler)
let ratio = $ruler_hot / ruler_room * sheet / typical_sheet
set ratio = "$&ratio"
* A vector made in an analysis plot takes its scale, so it gets a plot of its own
setplot new
let settings = vector(6)
let settings[0] = $ratio
let settings[1] = frequency
let settings[2] = ramp_start
let settings[3] = ramp_stop
let settings[4] = step_up
let settings[5] = step_stop
wrdata trip_settings.txt settings
rusage
.endc
.end
