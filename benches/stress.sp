MANOR device stress testbench
* ------------------------------------------------------------------------------
* stress.sp    Peak device voltages of pair, tail, bank and detector
* ------------------------------------------------------------------------------

.include vco.inc
.include integration.inc

.param measure=4n stop=10n
.csparam tstop={stop} start={stop-measure} supply={vdd}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
vpark   park_in 0 0
rpark   park_in park 50
vts     vts 0 {vdd/2}
rts     vts vtune 1k

vb0     band0_in 0 0
vb1     band1_in 0 0
vb2     band2_in 0 0
vb3     band3_in 0 0
vb4     band4_in 0 0
vb5     band5_in 0 0
rb0     band0_in band0 50
rb1     band1_in band1 50
rb2     band2_in band2 50
rb3     band3_in band3 50
rb4     band4_in band4 50
rb5     band5_in band5 50

* Full-amplitude start, as in the tune benches
ikick   outn outp PWL(0 20m 2p 0)

* ------------------------------------------------------------------------------
* Run, codes 0 and 63
* ------------------------------------------------------------------------------

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C and stops every transient at its first step. Its vj is
* raised to 0.4 V, which moves only the well-to-substrate capacitance on vt.
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4

set wr_singlescale
save v(outp) v(outn) v(xcore.tail) v(ntail)
+ v(xp0) v(xp1) v(xp2) v(xp3) v(xp4) v(xp5) v(xn0) v(xn1) v(xn2) v(xn3) v(xn4) v(xn5)
+ v(xbank.gate0) v(xbank.gate1) v(xbank.gate2) v(xbank.gate3) v(xbank.gate4) v(xbank.gate5)
+ v(xbank.bias0) v(xbank.bias1) v(xbank.bias2) v(xbank.bias3) v(xbank.bias4) v(xbank.bias5)
+ v(xdet.gp) v(xdet.gn) v(pk)

foreach code 0 63
  let level = supply * $code / 63
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vb3 dc = $&level
  alter vb4 dc = $&level
  alter vb5 dc = $&level
  let kick = 0.014 + 0.013 * $code / 63
  alter ikick pwl = [ 0 $&kick 2e-12 0 ]
  tran $&freq_step $&tstop $&start $&freq_step
  wrdata stress_code{$code}.dat v(outp) v(outn) v(xcore.tail) v(ntail)
+ v(xp0) v(xp1) v(xp2) v(xp3) v(xp4) v(xp5) v(xn0) v(xn1) v(xn2) v(xn3) v(xn4) v(xn5)
+ v(xbank.gate0) v(xbank.gate1) v(xbank.gate2) v(xbank.gate3) v(xbank.gate4) v(xbank.gate5)
+ v(xbank.bias0) v(xbank.bias1) v(xbank.bias2) v(xbank.bias3) v(xbank.bias4) v(xbank.bias5)
+ v(xdet.gp) v(xdet.gn) v(pk)
  destroy all
end
rusage
.endc
.end
