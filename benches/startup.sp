MANOR startup testbench
* ------------------------------------------------------------------------------
* startup.sp    Start-up from tank noise after enable, code 0
* ------------------------------------------------------------------------------

.include vco.inc

.options method=gear
.param step=10p sigma=1u
.csparam step={step}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
ven     en_in 0 PWL(0 0 3n 0 3.1n {vdd})
ren     en_in en 50
vpark   park_in 0 {vdd}
rpark   park_in park 50
vts     vtune 0 {vdd/2}

* Code 0, every switch on
vb0     band0 0 0
vb1     band1 0 0
vb2     band2 0 0
vb3     band3 0 0
vb4     band4 0 0
vb5     band5 0 0

* Tank noise, a seeded gaussian current of step-long samples. sigma is set
* below from the tank's own .noise, so that its density is 4kT/Rp over the
* band 1/(2 step).
inoise  outp outn dc 0 ac 1 trrandom(2 {step} 0 {sigma})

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

* Tank noise with the core off (en low at the operating point). The density
* of v(outp,outn) over |Z|^2 at the peak is the tank's noise current 4kT/Rp.
noise v(outp,outn) inoise lin 401 6e9 12e9
setplot noise1
let density = onoise_spectrum^2
save v(outp) v(outn)
ac lin 401 6e9 12e9
let impedance = mag(v(outp) - v(outn))
let peak = vecmax(impedance)
let index = 0
let found = 0
while index < length(impedance)
  if impedance[index] = peak
    let found = index
  end
  let index = index + 1
end
let tank_peak_ghz = frequency[found] / 1e9
let noise_density = noise1.density[found] / peak^2
let noise_sigma = sqrt(noise_density / (2 * step))
let noise_sigma_ua = noise_sigma * 1e6
echo "tank_peak_ghz = $&tank_peak_ghz"
echo "tank_rp_ohm = $&peak"
echo "noise_sigma_ua = $&noise_sigma_ua"

alterparam sigma = $&noise_sigma
reset
altermod xvar.xv1:dsubw vj=0.4
altermod xvar.xv2:dsubw vj=0.4
altermod xvar.xv3:dsubw vj=0.4
save v(outp) v(outn) v(en)
* The run ends 57 ns after en, past the 50 ns limit, so a tank that has not
* settled by then reads at least 57 ns.
tran 3p 60n 0 3p
set wr_singlescale
wrdata startup.dat v(outp)-v(outn) v(en)
rusage
.endc
.end
