MANOR varactor cell testbench
* ------------------------------------------------------------------------------
* cell_varactor.sp    Capacitance a side against vt, and its mean slope
* ------------------------------------------------------------------------------

.param freq=10e9
.csparam freq={freq} low=0.2 middle={vdd/2} high={vdd-0.2}
.csparam supply={vdd} sweep_points=25

* ------------------------------------------------------------------------------
* Supply, tune line and differential drive
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
vts     vts 0 {vdd/2}
rts     vts vt 1k
vp      outp 0 dc {vdd} ac 0.5
vn      outn 0 dc {vdd} ac 0.5 180

xvar    outp outn vt vdd 0 varactor

* ------------------------------------------------------------------------------
* Run at the ends of the tune range and at mid-rail
* ------------------------------------------------------------------------------

.control
* The kit's well diode (dsubw, vj = 0.1 V) gets a negative built-in potential
* above about 45 C. Its vj is raised to 0.4 V, as in the tune benches.
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4

* ------------------------------------------------------------------------------
* C-V sweep from 0 to vdd
* ------------------------------------------------------------------------------

* The loop's own vectors live in the constant plot and are read from every ac
* plot, so the sweep must run before any other analysis.
echo "vt_v c_p_ff c_n_ff" > varactor_cv.dat
let sweep_index = 0
while sweep_index < sweep_points
  let sweep_vt = sweep_index * supply / (sweep_points - 1)
  alter vts dc = $&sweep_vt
  ac lin 1 10e9 10e9
  let sweep_p = -1e15 * imag(i(vp)) / (pi * freq)
  let sweep_n = 1e15 * imag(i(vn)) / (pi * freq)
  echo "$&sweep_vt $&sweep_p $&sweep_n" >> varactor_cv.dat
  let sweep_index = sweep_index + 1
end

* ------------------------------------------------------------------------------
* Slope figures
* ------------------------------------------------------------------------------

* Each run's figures are kept in variables, which outlive its plot
alter vts dc = $&low
ac lin 1 10e9 10e9
let side = -1e15 * imag(i(vp)) / (pi * freq)
let other = 1e15 * imag(i(vn)) / (pi * freq)
set p_low = $&side
set n_low = $&other
alter vts dc = $&middle
ac lin 1 10e9 10e9
let side = -1e15 * imag(i(vp)) / (pi * freq)
set p_mid = $&side
alter vts dc = $&high
ac lin 1 10e9 10e9
let side = -1e15 * imag(i(vp)) / (pi * freq)
let other = 1e15 * imag(i(vn)) / (pi * freq)

* Capacitance falls as vt rises; the slope is given as a magnitude
let c_mid_ff = $p_mid
let slope_p = ($p_low - side) / (high - low)
let slope_n = ($n_low - other) / (high - low)
let slope_ff_v = (slope_p + slope_n) / 2
echo "c_mid_ff = $&c_mid_ff"
echo "slope_p_ff_v = $&slope_p"
echo "slope_n_ff_v = $&slope_n"
echo "slope_ff_v = $&slope_ff_v"
.endc
.end
