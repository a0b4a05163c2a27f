MANOR noise testbench
* ------------------------------------------------------------------------------
* noise.sp    Tank Q, amplitude, noise factor and FM noise near 11.8 GHz
* ------------------------------------------------------------------------------

.include vco.inc
.include integration.inc

* code 0 to 63 measures that code alone in place of the search, at the tail
* DAC's .param amp (the cal bench's phase-noise estimates)
.param target=11.8e9 fixture=1 code=-1
.param first=4n settle=4n measure=1n edge=50p
.param t1={first+measure} t2={t1+settle+measure}
.param vminus={vdd/2-0.05} vplus={vdd/2+0.05}
.csparam target={target} fixture={fixture} tstop={t2} supply={vdd} fixed={code}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
vpark   park_in 0 0
rpark   park_in park 50

* The tune source resistor is noiseless, so that the FM term holds only the
* tune path's and the varactor bias's own noise
vts     vts 0 PWL(0 {vminus} {t1} {vminus} {t1+edge} {vplus})
rts     vts vtune 1k noisy=0

vwin    win 0 PWL(0 0 {first} 0 {first+1p} 1 {t1} 1 {t1+1p} 0
+                 {t2-measure} 0 {t2-measure+1p} 1 {t2} 1)
rwin    win 0 1k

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

* Tank probe for the impedance sweep and full-amplitude start (see tune.sp)
iprobe  outn outp dc 0 ac 1
ikick   outn outp PWL(0 25m 2p 0)

* ------------------------------------------------------------------------------
* Noise fixture and probes
* ------------------------------------------------------------------------------

* A second core at the same bias, its drains held at vdd through noiseless
* 1 ohm. The pair's noise leaves it as a differential current and the
* tail's as a common-mode one, each read across the 1 ohm.
xfix    fixp fixn ntail 0                                             vco_core
rfixp   fixp vdd {fixture} noisy=0
rfixn   fixn vdd {fixture} noisy=0
bdiff   fixdiff 0 V = v(fixp) - v(fixn)
bcommon fixcommon 0 V = (v(fixp) + v(fixn)) / 2 - v(vdd)

* Voltage across the varactors referred to vt, the six gates weighted alike
beq     vteq 0 V = v(vt) - (v(xvar.gp1) + v(xvar.gn1) + v(xvar.gp2) + v(xvar.gn2)
+                           + v(xvar.gp3) + v(xvar.gn3)) / 6

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C and stops every transient at its first step. Its vj is
* raised to 0.4 V, which moves only the well-to-substrate capacitance on vt.
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4
set wr_singlescale

* Code search on the tank's own resonance (core off). The oscillation runs
* 3 to 3.6 % below it, so the search aims at target / 0.97.
if fixed < 0
  alter ven dc = 0
  let aim = target / 0.97
  let lower = 0
  let upper = 63
  while upper - lower > 1
    let code = floor((lower + upper) / 2)
    let level = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vb0 dc = $&level
    let level = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vb1 dc = $&level
    let level = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vb2 dc = $&level
    let level = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vb3 dc = $&level
    let level = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vb4 dc = $&level
    let level = supply * (floor(code / 32) - 2 * floor(code / 64))
    alter vb5 dc = $&level
    ac lin 601 9e9 15e9
    let impedance = mag(v(outp) - v(outn))
    let peak = vecmax(impedance)
    let index = 0
    while impedance[index] < peak
      let index = index + 1
    end
    let resonance = frequency[index]
    set resonance = "$&resonance"
    destroy all
    if $resonance < aim
      let lower = code
    else
      let upper = code
    end
  end

  * The codes either side of the aim and the one above are measured, and
  * noise.py keeps the one that oscillates nearest the target
  let above = upper + 1
  if above > 63
    let above = 63
  end
  set candidates = ( $&lower $&upper $&above )
else
  set candidates = ( $&fixed )
end
foreach candidate $candidates
  let code = $candidate
  let level = supply * (floor(code / 1) - 2 * floor(code / 2))
  alter vb0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vb3 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vb4 dc = $&level
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vb5 dc = $&level

  * Tank impedance, core off
  alter ven dc = 0
  ac lin 601 9e9 15e9
  let impedance = mag(v(outp) - v(outn))
  let peak = vecmax(impedance)
  let index = 0
  while impedance[index] < peak
    let index = index + 1
  end
  let resonance = frequency[index]
  set resonance = "$&resonance"
  destroy all
  let start = $resonance * 0.85
  let stop = $resonance * 1.15
  ac lin 601 $&start $&stop
  wrdata noise_z{$candidate}.dat v(outp)-v(outn)
  destroy all

  * Drain current noise of the fixture's pair (differential) and tail
  * (common-mode) at the core's bias, near the oscillation frequency
  alter ven dc = $&supply
  let next = $resonance * 1.001
  noise v(fixdiff) iprobe lin 2 $resonance $&next
  setplot noise1
  let pair_current = onoise_spectrum / (2 * fixture)
  wrdata noise_pair{$candidate}.dat pair_current
  destroy all
  noise v(fixcommon) iprobe lin 2 $resonance $&next
  setplot noise1
  let tail_current = 2 * onoise_spectrum / fixture
  wrdata noise_tail{$candidate}.dat tail_current
  destroy all

  * Noise across the varactors at 1 MHz, referred to vt
  noise v(vteq) iprobe lin 2 1e6 1.001e6
  setplot noise1
  wrdata noise_vt{$candidate}.dat onoise_spectrum
  destroy all

  * Amplitude and gain at mid-rail -50 mV and +50 mV
  let kick = 0.014 + 0.013 * code / 63
  alter ikick pwl = [ 0 $&kick 2e-12 0 ]
  save v(outp) v(outn) v(vts) v(win)
  tran $&freq_step $&tstop 0 $&freq_step
  wrdata noise_tran{$candidate}.dat v(outp)-v(outn) v(vts) v(win)
  destroy all
  save all
end
rusage
.endc
.end
