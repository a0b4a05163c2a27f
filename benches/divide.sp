MANOR divide testbench
* ------------------------------------------------------------------------------
* divide.sp    Divide-by-64 chain behind the running VCO
* ------------------------------------------------------------------------------

.include vco.inc
.include integration.inc

* Second divider, converter and TSPC chain behind the first divider
xdiv4   halfp halfn quarterp quartern ndiv vdd 0                      cml_div2
+       rload=14u wpair=5.3u wclock=4u wcouple=4u
xconv   quarterp quartern div4 ndiv vdd 0                             cml2cmos
xtspc1  div4  div8  vdd 0                                             tspc_div2
xtspc2  div8  div16 vdd 0                                             tspc_div2
xtspc3  div16 div32 vdd 0                                             tspc_div2
xtspc4  div32 div64 vdd 0                                             tspc_div2

* div64 load, a logic input and its route
xloadp  logic div64 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xloadn  logic div64 0   0   sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* wire-load estimate, div64 route to the logic
cwire   div64 0 10f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

.param stop=30n
.csparam tstop={stop} supply={vdd}

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
vpark   park_in 0 {vdd}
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

* Full-amplitude start. The operating point carries 28 mA round the coil
* halves, the tank's peak current at 0.9 V differential, and releases it at
* t = 0.
ikick   outn outp PWL(0 28m 2p 0)

* A noiseless run keeps a symmetric latch at its balance point, so every
* divider starts from a set state. With its clock at mid-rail a TSPC stage is
* a three-inverter ring and has no operating point, so every stage starts
* with q low.
.ic v(halfp)={vdd-0.4} v(halfn)={vdd} v(nextp)={vdd-0.4} v(nextn)={vdd}
.ic v(quarterp)={vdd-0.4} v(quartern)={vdd}
.ic v(xtspc1.q)=0 v(xtspc2.q)=0 v(xtspc3.q)=0 v(xtspc4.q)=0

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
save v(outp) v(outn) v(div64) v(vdd) v(carp) v(carn) v(nextp) v(nextn)

foreach code 0 63
  let level = supply * $code / 63
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vb3 dc = $&level
  alter vb4 dc = $&level
  alter vb5 dc = $&level
  tran $&freq_step $&tstop 0 $&freq_step
  wrdata divide_code{$code}.dat v(outp)-v(outn) v(div64) v(vdd) v(carp)-v(carn) v(nextp)-v(nextn)
  destroy all
end
rusage
.endc
.end
