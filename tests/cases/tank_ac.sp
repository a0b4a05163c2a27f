Parallel RLC tank for the Q fit
* ------------------------------------------------------------------------------
* tank_ac.sp    Parallel RLC tank for the Q fit
* ------------------------------------------------------------------------------

* Differential 1 A into 0.5 nH, 0.36 pF and 480 ohm, split about ground
ip 0 p dc 0 ac 1
in 0 n dc 0 ac -1
lp p 0 0.25n
ln n 0 0.25n
cp p 0 0.72p
cn n 0 0.72p
rp p 0 240
rn n 0 240

.control
save v(p) v(n)
ac lin 601 10g 14g
let z = v(p) - v(n)
wrdata tank_ac.txt z
.endc

.end
