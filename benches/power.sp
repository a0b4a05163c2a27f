MANOR supply power of every transistor block at a fixed code
* ------------------------------------------------------------------------------
* power.sp    Supply power at one band code, total and by block
* ------------------------------------------------------------------------------

.include ../spice/manor.spice

* ------------------------------------------------------------------------------
* Supplies, bias and pins
* ------------------------------------------------------------------------------

vdd       vdd      0  {vdd}
vload     vdd_load 0  {vdd}

* the bias pin draws from vdd as well, so its source is counted
vibias    vdd      ibias_meter 0
iibias    ibias_meter ibias 100u
ribias    ibias_meter ibias 1meg
cibias    ibias    0  1p

ven       en_src   0  {vdd}
ren       en_src   en 50

* 40 MHz reference, which clocks the swing comparator
vref      ref_src  0  pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
rref      ref_src  ref  50
cref      ref      0    20f

vvtune    vtune_src 0 {vdd/2}
rvtune    vtune_src vtune 2k

* Band code 32 and park high, as the logic holds them before a search,
* unless a row sets another code
.param band=32
vpark     park_src 0  {vdd}
rpark     park_src park 100
vband0    b0 0 {vdd*(floor(band/1)  - 2*floor(band/2))}
vband1    b1 0 {vdd*(floor(band/2)  - 2*floor(band/4))}
vband2    b2 0 {vdd*(floor(band/4)  - 2*floor(band/8))}
vband3    b3 0 {vdd*(floor(band/8)  - 2*floor(band/16))}
vband4    b4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5    b5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
rband0    b0 band0 100
rband1    b1 band1 100
rband2    b2 band2 100
rband3    b3 band3 100
rband4    b4 band4 100
rband5    b5 band5 100

* tail DAC code, 16 unless a row sets another
.param amp=16
vamp0     a0 0 {vdd*(floor(amp/1)  - 2*floor(amp/2))}
vamp1     a1 0 {vdd*(floor(amp/2)  - 2*floor(amp/4))}
vamp2     a2 0 {vdd*(floor(amp/4)  - 2*floor(amp/8))}
vamp3     a3 0 {vdd*(floor(amp/8)  - 2*floor(amp/16))}
vamp4     a4 0 {vdd*(floor(amp/16) - 2*floor(amp/32))}
ramp0     a0 amp0 100
ramp1     a1 amp1 100
ramp2     a2 amp2 100
ramp3     a3 amp3 100
ramp4     a4 amp4 100

xdut vdd 0 ibias vtune en park ref band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4
+ carp carn div64 above manor_analog

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

iload     vdd_load ibias_load 100u
xloadbias ibias_load vdd_load 0 0 0 0 0 tail_load buf_load div_load det_load thr_load vdd_load 0 bias
xnext     carp carn next_p next_n div_load vdd_load 0 cml_div2
+         rload=3.5u wpair=10u wclock=14u wcouple=8u nmirror=2
cdiv64    div64 0 10f
xabovep   abovein above vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xaboven   abovein above 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cabove    above 0 10f

* ------------------------------------------------------------------------------
* Run from a full-amplitude tank
* ------------------------------------------------------------------------------

* The operating point carries the tank's peak current round the coil halves,
* so the tank is at full amplitude a quarter period after the release.
ikick     xdut.outn xdut.outp PWL(0 28m 2p 0)
.csparam supply = {vdd}

* The TSPC stages leave dynamic nodes floating at the operating point, so
* every node gets a 100 Mohm shunt for the solver (1e10 was not enough at fast).
.options rshunt=1e8

.control
* Split by block: the core from the coil's centre tap, the buffer from its
* tail, and the two CML dividers from their clock pairs and bias branches.
* The rest (converter, TSPC stages, bias and bank drivers) is the remainder.
* The converter is also read alone from its NMOS devices to vss, so that the
* carrier path (buffer, CML dividers and converter) has a figure of its own.
save i(vdd) i(vibias) @r.xdut.xcoil.rp[i] @r.xdut.xcoil.rn[i] @n.xdut.xbuf.xtail.nsg13_lv_nmos[ids]
save @n.xdut.xdiv.xmc1.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmc2.nsg13_lv_nmos[ids] @n.xdut.xdiv.xsc1.nsg13_lv_nmos[ids] @n.xdut.xdiv.xsc2.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmr.nsg13_lv_nmos[ids] @n.xdut.xdiv.xmd.nsg13_lv_nmos[ids]
save @n.xdut.xdiv4.xmc1.nsg13_lv_nmos[ids] @n.xdut.xdiv4.xmc2.nsg13_lv_nmos[ids] @n.xdut.xdiv4.xsc1.nsg13_lv_nmos[ids] @n.xdut.xdiv4.xsc2.nsg13_lv_nmos[ids] @n.xdut.xdiv4.xmr.nsg13_lv_nmos[ids] @n.xdut.xdiv4.xmd.nsg13_lv_nmos[ids]
save @n.xdut.xconv.xmr.nsg13_lv_nmos[ids] @n.xdut.xconv.xnq.nsg13_lv_nmos[ids] @n.xdut.xconv.xn1.nsg13_lv_nmos[ids] @n.xdut.xconv.xn2.nsg13_lv_nmos[ids] @n.xdut.xconv.xn3.nsg13_lv_nmos[ids]
save @n.xdut.xconv.xn4.nsg13_lv_nmos[ids] @n.xdut.xconv.xn5.nsg13_lv_nmos[ids] @n.xdut.xconv.xn6.nsg13_lv_nmos[ids]
tran 2p 60n 0 2p
meas tran supply_a avg i(vdd) from=30n to=60n
meas tran ibias_a avg i(vibias) from=30n to=60n
let centre = -(@r.xdut.xcoil.rp[i] + @r.xdut.xcoil.rn[i])
meas tran core_a avg centre from=30n to=60n
let buffer = @n.xdut.xbuf.xtail.nsg13_lv_nmos[ids]
meas tran buffer_a avg buffer from=30n to=60n
let dividers = @n.xdut.xdiv.xmc1.nsg13_lv_nmos[ids] + @n.xdut.xdiv.xmc2.nsg13_lv_nmos[ids] + @n.xdut.xdiv.xsc1.nsg13_lv_nmos[ids] + @n.xdut.xdiv.xsc2.nsg13_lv_nmos[ids] + @n.xdut.xdiv.xmr.nsg13_lv_nmos[ids] + @n.xdut.xdiv.xmd.nsg13_lv_nmos[ids]
let dividers = dividers + @n.xdut.xdiv4.xmc1.nsg13_lv_nmos[ids] + @n.xdut.xdiv4.xmc2.nsg13_lv_nmos[ids] + @n.xdut.xdiv4.xsc1.nsg13_lv_nmos[ids] + @n.xdut.xdiv4.xsc2.nsg13_lv_nmos[ids] + @n.xdut.xdiv4.xmr.nsg13_lv_nmos[ids] + @n.xdut.xdiv4.xmd.nsg13_lv_nmos[ids]
meas tran dividers_a avg dividers from=30n to=60n
let converter = @n.xdut.xconv.xmr.nsg13_lv_nmos[ids] + @n.xdut.xconv.xnq.nsg13_lv_nmos[ids] + @n.xdut.xconv.xn1.nsg13_lv_nmos[ids] + @n.xdut.xconv.xn2.nsg13_lv_nmos[ids]
let converter = converter + @n.xdut.xconv.xn3.nsg13_lv_nmos[ids] + @n.xdut.xconv.xn4.nsg13_lv_nmos[ids] + @n.xdut.xconv.xn5.nsg13_lv_nmos[ids] + @n.xdut.xconv.xn6.nsg13_lv_nmos[ids]
meas tran converter_a avg converter from=30n to=60n

* the vdd source feeds the bias pin too
let total_mw = -supply * supply_a * 1000
let core_mw = supply * core_a * 1000
let buffer_mw = supply * buffer_a * 1000
let dividers_mw = supply * dividers_a * 1000
let rest_mw = total_mw - core_mw - buffer_mw - dividers_mw
let converter_mw = supply * converter_a * 1000
let carrier_mw = buffer_mw + dividers_mw + converter_mw
echo "total_mw = $&total_mw"
echo "core_mw = $&core_mw"
echo "buffer_mw = $&buffer_mw"
echo "dividers_mw = $&dividers_mw"
echo "rest_mw = $&rest_mw"
echo "converter_mw = $&converter_mw"
echo "carrier_mw = $&carrier_mw"
rusage
.endc
.end
