* ------------------------------------------------------------------------------
* tspc_div2.spice    TSPC divide-by-2 stage
* ------------------------------------------------------------------------------

.subckt tspc_div2 clk out vdd vss

* input latch, transparent while clk is low
xm1     a q vdd vdd     sg13_lv_pmos w=2.6u l=0.13u ad=0.884p as=0.884p pd=5.88u ps=5.88u
xm2     n1 clk a vdd    sg13_lv_pmos w=4u   l=0.13u ad=1.36p  as=1.36p  pd=8.68u ps=8.68u
xm3     n1 q vss vss    sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u

* precharged stage
xm4     n2 clk vdd vdd  sg13_lv_pmos w=2.8u l=0.13u ad=0.952p as=0.952p pd=6.28u ps=6.28u
xm5     n2 n1 x vss     sg13_lv_nmos w=3u   l=0.13u ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
xm6     x clk vss vss   sg13_lv_nmos w=4.2u l=0.13u ad=1.428p as=1.428p pd=9.08u ps=9.08u

* output stage, q holds while clk is low
xm7     q n2 vdd vdd    sg13_lv_pmos w=4.5u l=0.13u ad=1.53p  as=1.53p  pd=9.68u ps=9.68u   $ q rise ends the clock-high phase
xm8     q clk y vss     sg13_lv_nmos w=2.9u l=0.13u ad=0.986p as=0.986p pd=6.48u ps=6.48u
xm9     y n2 vss vss    sg13_lv_nmos w=4u   l=0.13u ad=1.36p  as=1.36p  pd=8.68u ps=8.68u

* buffer
* The next stage's clock is taken from a static inverter, so the dynamic
* node q carries only its own feedback and edges stay sharp.
xmop    out q vdd vdd   sg13_lv_pmos w=3u   l=0.13u ad=1.02p  as=1.02p  pd=6.68u ps=6.68u
xmon    out q vss vss   sg13_lv_nmos w=2.3u l=0.13u ad=0.782p as=0.782p pd=5.28u ps=5.28u

* keeper
* q floats while clk is low. A weak inverter from out holds it, so that a
* slow stage keeps its level at the hot fast corner.
xmkp    q out vdd vdd   sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn    q out vss vss   sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends tspc_div2
