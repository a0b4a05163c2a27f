* gm/ID sweep of one sg13_lv device at one corner
* ------------------------------------------------------------------------------
* sweep.sp    gm/ID sweep of one device and length
* ------------------------------------------------------------------------------
* tables.py fills in the device, corner, length, temperature and output path.

.lib MODELS SECTION
.temp TEMP

xm1 d g s b DEVICE w=10u l=LENGTH ad=3.4p as=3.4p pd=20.7u ps=20.7u
vd d 0 VDS
vg g 0 0
vs s 0 0
vb b 0 0

.control
save v(g) i(vd) @n.xm1.nDEVICE[gm] @n.xm1.nDEVICE[gds] @n.xm1.nDEVICE[cgg] @n.xm1.nDEVICE[cgsol] @n.xm1.nDEVICE[cgdol] @n.xm1.nDEVICE[cdd] @n.xm1.nDEVICE[vth]
dc vg 0 SWEEP_STOP SWEEP_STEP
let vgs = abs(v(g))
let id = abs(i(vd))
let gm = @n.xm1.nDEVICE[gm]
let gds = @n.xm1.nDEVICE[gds]
let cgg = @n.xm1.nDEVICE[cgg] + @n.xm1.nDEVICE[cgsol] + @n.xm1.nDEVICE[cgdol]
let cdd = @n.xm1.nDEVICE[cdd] + @n.xm1.nDEVICE[cgdol]
let vth = abs(@n.xm1.nDEVICE[vth])
wrdata OUTPUT vgs id gm gds cgg cdd vth
.endc
.end
