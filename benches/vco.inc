* ------------------------------------------------------------------------------
* vco.inc    Bias, tank, core and carrier load for VCO testbenches
* ------------------------------------------------------------------------------

* The testbench drives vdd, ibias, en, park, vtune and band0 to band5. The
* tail DAC's lines are driven here from .param amp, which a bench or a row's
* at may set (16 is the tail current with amp_en low). The amplitude detector
* and comparator load the tank as they do in MANOR.

.param amp=16

* Tail DAC code
vamp0   amp0_in 0 {vdd*(floor(amp/1)  - 2*floor(amp/2))}
vamp1   amp1_in 0 {vdd*(floor(amp/2)  - 2*floor(amp/4))}
vamp2   amp2_in 0 {vdd*(floor(amp/4)  - 2*floor(amp/8))}
vamp3   amp3_in 0 {vdd*(floor(amp/8)  - 2*floor(amp/16))}
vamp4   amp4_in 0 {vdd*(floor(amp/16) - 2*floor(amp/32))}
ramp0   amp0_in amp0 50
ramp1   amp1_in amp1 50
ramp2   amp2_in amp2 50
ramp3   amp3_in amp3 50
ramp4   amp4_in amp4 50

.include analog.inc

* Comparator clock held high
* The comparator stays in reset, because no bench that includes this file
* reads its decision. The tank sees only the detector, whose load does not
* depend on the clock, and the 40 MHz edges would only add time points to
* every run.
vref    ref_in 0 {vdd}
rref    ref_in ref 50

* above drives one logic input and its route
xlogicp logic above vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlogicn logic above 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cabove  above 0 10f
