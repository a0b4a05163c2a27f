MANOR supply power of every transistor block at a fixed code
* ------------------------------------------------------------------------------
* power.sp    Total supply power at code 32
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

vvtune    vtune_src 0 {vdd/2}
rvtune    vtune_src vtune 2k

* code 32 and park high, as the logic holds them before a search
vpark     park_src 0  {vdd}
rpark     park_src park 100
vband0    b0 0 0
vband1    b1 0 0
vband2    b2 0 0
vband3    b3 0 0
vband4    b4 0 0
vband5    b5 0 {vdd}
rband0    b0 band0 100
rband1    b1 band1 100
rband2    b2 band2 100
rband3    b3 band3 100
rband4    b4 band4 100
rband5    b5 band5 100

xdut vdd 0 ibias vtune en park band0 band1 band2 band3 band4 band5 carp carn div64 manor_analog

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

iload     vdd_load ibias_load 100u
xloadbias ibias_load vdd_load tail_load buf_load div_load vdd_load 0 bias
xnext     carp carn next_p next_n div_load vdd_load 0 cml_div2
cdiv64    div64 0 10f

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
save i(vdd) i(vibias)
tran 2p 60n 0 2p
meas tran supply_a avg i(vdd) from=30n to=60n
meas tran ibias_a avg i(vibias) from=30n to=60n
* the vdd source feeds the bias pin too
let total_mw = -supply * supply_a * 1000
echo "total_mw = $&total_mw"
rusage
.endc
.end
