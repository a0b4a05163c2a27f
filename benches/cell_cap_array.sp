MANOR cap_array cell testbench
* ------------------------------------------------------------------------------
* cell_cap_array.sp    Bit capacitances and the major carry step
* ------------------------------------------------------------------------------

.param freq=10e9
.csparam freq={freq}

* ------------------------------------------------------------------------------
* Drive and switch nodes
* ------------------------------------------------------------------------------

* Differential drive of 1 V about vdd, as the tank drives the bank. Every
* switch node is held at vss, as an on switch holds it, by a source that reads
* its current.
vp      outp 0 dc {vdd} ac 0.5
vn      outn 0 dc {vdd} ac 0.5 180

vxp0    xp0 0 0
vxp1    xp1 0 0
vxp2    xp2 0 0
vxp3    xp3 0 0
vxp4    xp4 0 0
vxp5    xp5 0 0
vxn0    xn0 0 0
vxn1    xn1 0 0
vxn2    xn2 0 0
vxn3    xn3 0 0
vxn4    xn4 0 0
vxn5    xn5 0 0

xdut    outp outn xp0 xp1 xp2 xp3 xp4 xp5 xn0 xn1 xn2 xn3 xn4 xn5 0 cap_array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
ac lin 1 10e9 10e9
let scale = 1e15 / (2 * pi * freq * 0.5)

* outp side
let p0 = scale * imag(i(vxp0))
let p1 = scale * imag(i(vxp1))
let p2 = scale * imag(i(vxp2))
let p3 = scale * imag(i(vxp3))
let p4 = scale * imag(i(vxp4))
let p5 = scale * imag(i(vxp5))
let carry_p = (p5 - p4 - p3 - p2 - p1 - p0) / p0

* outn side, driven in opposite phase
let n0 = -scale * imag(i(vxn0))
let n1 = -scale * imag(i(vxn1))
let n2 = -scale * imag(i(vxn2))
let n3 = -scale * imag(i(vxn3))
let n4 = -scale * imag(i(vxn4))
let n5 = -scale * imag(i(vxn5))
let carry_n = (n5 - n4 - n3 - n2 - n1 - n0) / n0

let unit_ff = p0
let bit5_units = p5 / p0
let carry_step_lsb = carry_p
if carry_n > carry_p
  let carry_step_lsb = carry_n
end
echo "unit_ff = $&unit_ff"
echo "bit5_units = $&bit5_units"
echo "carry_p_lsb = $&carry_p"
echo "carry_n_lsb = $&carry_n"
echo "carry_step_lsb = $&carry_step_lsb"
.endc
.end
