* ------------------------------------------------------------------------------
* tune_run.inc    Circuit, levels and per-code runs of tune benches
* ------------------------------------------------------------------------------

.include vco.inc
.include integration.inc

* ------------------------------------------------------------------------------
* Levels and windows
* ------------------------------------------------------------------------------

* vtune visits 0.2 V, mid-rail -50 mV, mid-rail, +50 mV and vdd-0.2 V. Every
* level settles first (the varactor gates follow vt through 5 kohm), then the
* frequency is read over the measure window, 7 to 10 periods. The windows
* are trimmed for CPU time. A level still lags its settled frequency by 1 to
* 4 MHz at the top code, which moves KVCO up by about 2 % and reach by a few
* hundredths of a step.
.param first=3n large=3.5n small=1.5n measure=0.8n edge=50p
.param t1={first+measure}
.param t2={t1+large+measure}
.param t3={t2+small+measure}
.param t4={t3+small+measure}
.param t5={t4+large+measure}
.param vlow=0.2 vminus={vdd/2-0.05} vmid={vdd/2} vplus={vdd/2+0.05} vhigh={vdd-0.2}
.csparam tstop={t5} supply={vdd}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
vpark   park_in 0 0
rpark   park_in park 50

vts     vts 0 PWL(0 {vlow} {t1} {vlow} {t1+edge} {vminus} {t2} {vminus} {t2+edge} {vmid}
+                 {t3} {vmid} {t3+edge} {vplus} {t4} {vplus} {t4+edge} {vhigh})
rts     vts vtune 1k

* Measure windows, 1 while the frequency is read
vwin    win 0 PWL(0 0 {first} 0 {first+1p} 1 {t1} 1 {t1+1p} 0
+                 {t2-measure} 0 {t2-measure+1p} 1 {t2} 1 {t2+1p} 0
+                 {t3-measure} 0 {t3-measure+1p} 1 {t3} 1 {t3+1p} 0
+                 {t4-measure} 0 {t4-measure+1p} 1 {t4} 1 {t4+1p} 0
+                 {t5-measure} 0 {t5-measure+1p} 1 {t5} 1)
rwin    win 0 1k

* Band lines, set per code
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

* Full-amplitude start. The operating point carries the tank's peak current
* round the coil halves, and released at t = 0 it puts the tank at full
* amplitude a quarter period later. The current is set per code near the
* settled swing (14 mA at code 0 to 27 mA at code 63). An .ic on the tank
* voltages cannot do this, because the op shorts the coil and would start
* it with about 0.4 A.
ikick   outn outp PWL(0 20m 2p 0)

* ------------------------------------------------------------------------------
* Run, one transient per code
* ------------------------------------------------------------------------------

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C and stops every transient at its first step. Its vj is
* raised to 0.4 V, which moves only the well-to-substrate capacitance on vt.
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4

set wr_singlescale
save v(outp) v(outn) v(vts) v(win) v(xp0) v(xp5) v(xn5)
* The including deck sets the code list in a .control block of its own.

foreach code $codes
  let code = $code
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
  let kick = 0.014 + 0.013 * code / 63
  alter ikick pwl = [ 0 $&kick 2e-12 0 ]
  tran $&freq_step $&tstop 0 $&freq_step
  wrdata tune_code{$code}.dat v(outp)-v(outn) v(vts) v(win)
  if code = 0
    let node = v(xp5)[0]
    echo "bank_on_node_v = $&node"
  end
  if code = 63
    let node = v(xp5)[0]
    echo "bank_off_node_v = $&node"
  end
  destroy all
end
rusage
.endc
