MANOR vco_core cell testbench
* ------------------------------------------------------------------------------
* cell_vco_core.sp    Negative conductance of the pair at its bias
* ------------------------------------------------------------------------------

.param fstart=8.6e9
.csparam fstart={fstart}

* ------------------------------------------------------------------------------
* Bias and drive
* ------------------------------------------------------------------------------

* ntail comes from the bias block itself, fed 100 uA and enabled
.include ../spice/bias.spice
vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 {vdd}
ren     en_in en 50
xbias   ibias en 0 0 0 0 vdd ntail nbuf ndiv ndet nthr vdd 0 bias

* Drains held at vdd, as the centre-tapped coil holds them, with a
* differential AC drive of 1 V
vp      outp 0 dc {vdd} ac 0.5
vn      outn 0 dc {vdd} ac 0.5 180

xdut    outp outn ntail 0 vco_core

* ------------------------------------------------------------------------------
* Run at the start-up frequency of the lowest code
* ------------------------------------------------------------------------------

.control
ac lin 1 8.6e9 8.6e9
let ydiff = (i(vn) - i(vp)) / 2
let gneg_ms = -1e3 * real(ydiff)
let cdiff_ff = 1e15 * imag(ydiff) / (2 * pi * fstart)
echo "gneg_ms = $&gneg_ms"
echo "cdiff_ff = $&cdiff_ff"
op
let tail_ma = -1e3 * (i(vp) + i(vn))
echo "tail_ma = $&tail_ma"
.endc
.end
