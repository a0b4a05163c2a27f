MANOR amplitude search, first two decisions on transistors
* ------------------------------------------------------------------------------
* amplitude.sp    Tank, tail DAC, detector and comparator under manor_amp
* ------------------------------------------------------------------------------

.include ../rtl/manor_amp_cosim.spice

.param code=63 sheet_typ=260
.param first=2n start_at=15n stop=236n
.csparam tstop={stop} supply={vdd} band_code={code} sheet={rsh_rppd} typical_sheet={sheet_typ}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
vpark   park_in 0 0
rpark   park_in park 50
vts     vts 0 {vdd/2}
rts     vts vtune 1k

* Band code from .param code
vb0     band0_in 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vb1     band1_in 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vb2     band2_in 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vb3     band3_in 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vb4     band4_in 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5     band5_in 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rb0     band0_in band0 50
rb1     band1_in band1 50
rb2     band2_in band2 50
rb3     band3_in band3 50
rb4     band4_in band4 50
rb5     band5_in band5 50

* Reference, 100 ps edges
* It runs at 100 MHz up to the cycle whose evaluation the first decision
* takes, so that reset, start and the first three waits, in which the kicked
* tank only settles, take 50 ns in place of 125 ns. Every later cycle is the
* 40 MHz reference, so the wait after the first code change is the search's
* own 100 ns.
vfast   fast 0 PULSE(0 {vdd} {first} 100p 100p 4.9n 10n)
vslow   slow 0 PULSE(0 {vdd} {first + 50n} 100p 100p 12.4n 25n)
bref    ref_in 0 V = time < {first + 49n} ? v(fast) : v(slow)
rref    ref_in ref 50
cref    ref 0 20f

* Search start, after the logic's reset synchroniser has released
vstart  start_in 0 PWL(0 0 {start_at} 0 {start_at + 100p} {vdd})
rstart  start_in start 1k

* The logic's enable rises just after the run starts, because its reset
* acts on the falling edge only and a level held from the start leaves the
* search unknown. The analog blocks are enabled from the start, for the
* kicked tank.
vlogic  logic_in 0 PWL(0 0 0.5n 0 0.6n {vdd})
rlogic  logic_in logic_en 50

* ------------------------------------------------------------------------------
* Circuit, with the DAC code from the search
* ------------------------------------------------------------------------------

.include analog.inc

* Amplitude search alone, its code lines into the DAC through the route
xamp    ref logic_en start above amp0 amp1 amp2 amp3 amp4 amp_done vdd 0   manor_amp_cosim
camp0   amp0 0 10f
camp1   amp1 0 10f
camp2   amp2 0 10f
camp3   amp3 0 10f
camp4   amp4 0 10f
cabove  above 0 10f

* Full-amplitude start, as in the tune benches
ikick   outn outp PWL(0 20m 2p 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The decisions are judged against this run's own swing, so the run uses the
* default reltol and a 4 ps step limit, as the whole-circuit bench does.
.options reltol=1e-3

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C and stops every transient at its first step. Its vj is
* raised to 0.4 V, which moves only the well-to-substrate capacitance on vt.
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4

let kick = 0.014 + 0.013 * band_code / 63
alter ikick pwl = [ 0 $&kick 2e-12 0 ]
save v(outp) v(outn) v(ref) v(above) v(pk) v(rep) v(amp0) v(amp1) v(amp2) v(amp3) v(amp4)
+ v(amp_done) v(start)
tran 4p $&tstop 0 4p
set wr_singlescale
let swing = v(outp) - v(outn)
wrdata amplitude.txt swing v(ref) v(above) v(pk) v(rep) v(amp0) v(amp1) v(amp2) v(amp3) v(amp4)
+ v(amp_done) v(start)
* A vector made in the transient's plot takes its time scale, so the
* settings get a plot of their own
setplot new
let settings = vector(3)
let settings[0] = band_code
let settings[1] = sheet
let settings[2] = typical_sheet
wrdata amplitude_settings.txt settings
rusage
.endc
.end
