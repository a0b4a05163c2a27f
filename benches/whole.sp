MANOR whole circuit from enable to two search decisions in test mode
* ------------------------------------------------------------------------------
* whole.sp    Enable, start-up and two test-mode decisions
* ------------------------------------------------------------------------------

.include ../spice/manor.spice

* 950 clears bit 5 at the first decision, so the run turns a switch on (32 to 16)
.param target_word = 950 test_mode = 1
.csparam target_word = {target_word} test_mode = {test_mode}

* ------------------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------------------

vdd       vdd      0  {vdd}
vload     vdd_load 0  {vdd}

* 100 uA reference with 1 Mohm output resistance and pin capacitance
iibias    vdd      ibias  100u
ribias    vdd      ibias  1meg
cibias    ibias    0      1p

* ------------------------------------------------------------------------------
* Pins driven through a source impedance
* ------------------------------------------------------------------------------

vref      ref_src  0  pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
rref      ref_src  ref  50
cref      ref      0    20f

ven       en_src   0  pwl(0 0 1n 0 1.1n {vdd})
ren       en_src   en   50
cen       en       0    20f

vtest     test_src 0  {vdd*test_mode}
rtest     test_src test 1k

* amplitude search off, so the tail DAC holds amp = 16
vampen    amp_en_src 0  0
rampen    amp_en_src amp_en 1k

* loop filter output held at mid-rail
vvtune    vtune_src 0  {vdd/2}
rvtune    vtune_src vtune 2k

* target word, one pin a bit
vtarget0  t0  0  {vdd*(floor(target_word/1)    - 2*floor(target_word/2))}
vtarget1  t1  0  {vdd*(floor(target_word/2)    - 2*floor(target_word/4))}
vtarget2  t2  0  {vdd*(floor(target_word/4)    - 2*floor(target_word/8))}
vtarget3  t3  0  {vdd*(floor(target_word/8)    - 2*floor(target_word/16))}
vtarget4  t4  0  {vdd*(floor(target_word/16)   - 2*floor(target_word/32))}
vtarget5  t5  0  {vdd*(floor(target_word/32)   - 2*floor(target_word/64))}
vtarget6  t6  0  {vdd*(floor(target_word/64)   - 2*floor(target_word/128))}
vtarget7  t7  0  {vdd*(floor(target_word/128)  - 2*floor(target_word/256))}
vtarget8  t8  0  {vdd*(floor(target_word/256)  - 2*floor(target_word/512))}
vtarget9  t9  0  {vdd*(floor(target_word/512)  - 2*floor(target_word/1024))}
vtarget10 t10 0  {vdd*(floor(target_word/1024) - 2*floor(target_word/2048))}
rtarget0  t0  target0  1k
rtarget1  t1  target1  1k
rtarget2  t2  target2  1k
rtarget3  t3  target3  1k
rtarget4  t4  target4  1k
rtarget5  t5  target5  1k
rtarget6  t6  target6  1k
rtarget7  t7  target7  1k
rtarget8  t8  target8  1k
rtarget9  t9  target9  1k
rtarget10 t10 target10 1k

* ------------------------------------------------------------------------------
* MANOR
* ------------------------------------------------------------------------------

xdut vdd 0 ibias vtune ref en test amp_en
+ target0 target1 target2 target3 target4 target5 target6 target7 target8 target9 target10
+ carp carn div64 band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4 done
+ manor

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* next divider on the carrier, with a bias of its own
iload     vdd_load ibias_load 100u
xloadbias ibias_load vdd_load 0 0 0 0 0 tail_load buf_load div_load det_load thr_load vdd_load 0 bias
xnext     carp carn next_p next_n div_load vdd_load 0 cml_div2
+         rload=3.5u wpair=10u wclock=14u wcouple=8u nmirror=2

* logic inputs and wiring on the digital outputs
cdiv64    div64  0  10f
cdone     done   0  10f
cband0    band0  0  10f
cband1    band1  0  10f
cband2    band2  0  10f
cband3    band3  0  10f
cband4    band4  0  10f
cband5    band5  0  10f
camp0     amp0   0  10f
camp1     amp1   0  10f
camp2     amp2   0  10f
camp3     amp3   0  10f
camp4     amp4   0  10f

* ------------------------------------------------------------------------------
* Tank noise
* ------------------------------------------------------------------------------

* Seeded gaussian current for the first 40 ns, over twice the slowest
* start-up seen (16.7 ns, ss at 85 C). The startup bench sizes 10 ps samples
* from the tank's .noise (1.73 uA at slow, code 0), which is 1.09 uA at 25 ps.
* The control block below draws one sample every 25 ps into this source's
* PWL, and linear steps between samples keep sinc^2 of it near 11 GHz
* (0.77), so the samples are 1.09 / 0.77 = 1.41 uA. d_cosim runs one analysis
* a run, so no .noise can come first. A sample source that ran to the end
* of the run (trrandom) cut the step at each of its 25 ps breakpoints: the
* typ run took 222 000 time points with it and 159 000 with this burst.
inoise xdut.xanalog.outp xdut.xanalog.outn pwl(0 0 1n 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The TSPC stages leave dynamic nodes floating at the operating point, so
* every node gets a 100 Mohm shunt for the solver (1e10 was not enough at fast).
* Decisions are judged against this run's own carrier, so the run uses the
* default reltol and a 4 ps step limit (a 12 GHz carrier reads up to 0.8 %
* low). That halves the run time against reltol 1e-4 and 2 ps.
.options rshunt=1e8 reltol=1e-3

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C and stops the transient at its first step, so its vj is
* raised to 0.4 V. Only the well-to-substrate capacitance on vt moves.
altermod xdut.xanalog.xvar.xv1:dsubw vj=0.4
altermod xdut.xanalog.xvar.xv2:dsubw vj=0.4
altermod xdut.xanalog.xvar.xv3:dsubw vj=0.4

* Tank noise samples, 1600 of 25 ps, then none
let samples = 1600
let draws = sgauss(vector(samples)) * 1.41u
let points = vector(2 * samples + 2)
let k = 0
while k < samples
  let points[2 * k] = k * 25p
  let points[2 * k + 1] = draws[k]
  let k = k + 1
end
let points[2 * samples] = samples * 25p
let points[2 * samples + 1] = 0
alter inoise pwl = points

* Enable to the second decision, which lands at 602 ns
save v(xdut.xanalog.outp) v(xdut.xanalog.outn) v(xdut.gate) v(div64) v(done)
+ v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
tran 4p 615n 0 4p
let carrier = v(xdut.xanalog.outp) - v(xdut.xanalog.outn)
let gate = v(xdut.gate)
set wr_singlescale
wrdata whole.txt carrier gate v(div64) v(band0) v(band1) v(band2) v(band3) v(band4) v(band5) v(done)
* A vector made in the transient's plot takes its time scale, and wrdata then
* writes whatever memory lies past its two values, so it gets a plot of its own.
setplot new
let settings = vector(2)
let settings[0] = target_word
let settings[1] = test_mode
wrdata whole_settings.txt settings
rusage
.endc
.end
