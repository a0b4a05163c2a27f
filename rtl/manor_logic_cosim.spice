* ------------------------------------------------------------------------------
* manor_logic_cosim.spice    Bridges and d_cosim instance of manor_logic
* ------------------------------------------------------------------------------

.subckt manor_logic_cosim ref en test amp_en target0 target1 target2 target3 target4
+ target5 target6 target7 target8 target9 target10 div64 above
+ band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4 park done gate vdd vss

* Input bridges
* One threshold at mid-supply, so that no input is ever unknown. An unknown
* level on ref or div64 would give Icarus two rising edges per clock edge.
aref    [ref]    [dref]    manor_in_bridge
aen     [en]     [den]     manor_in_bridge
atest   [test]   [dtest]   manor_in_bridge
aampen  [amp_en] [dampen]  manor_in_bridge
adiv64  [div64]  [ddiv64]  manor_in_bridge
aabove  [above]  [dabove]  manor_in_bridge
atarget [target10 target9 target8 target7 target6 target5 target4 target3 target2
+        target1 target0]
+       [dtarget10 dtarget9 dtarget8 dtarget7 dtarget6 dtarget5 dtarget4 dtarget3
+        dtarget2 dtarget1 dtarget0] manor_in_bridge
.model manor_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Logic
* Element order follows the wrapper's vectors, top bit first:
* ins = {target, amp_en, test, en, above, div64, ref_clk}
* outs = {gate, done, park, amp, band}
alogic [dtarget10 dtarget9 dtarget8 dtarget7 dtarget6 dtarget5 dtarget4 dtarget3
+       dtarget2 dtarget1 dtarget0 dampen dtest den dabove ddiv64 dref]
+      [dgate ddone dpark damp4 damp3 damp2 damp1 damp0
+       dband5 dband4 dband3 dband2 dband1 dband0] manor_logic_model
.model manor_logic_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/manor_logic.vvp"] delay=10p

* Output bridges
* Levels come from the vdd parameter, not the vdd pin, and are referred to
* ground, so the outputs do not follow supply ripple or a vss offset.
aout [dband0 dband1 dband2 dband3 dband4 dband5 damp0 damp1 damp2 damp3 damp4
+     dpark ddone dgate]
+    [band0 band1 band2 band3 band4 band5 amp0 amp1 amp2 amp3 amp4 park done gate]
+    manor_out_bridge
.model manor_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends manor_logic_cosim
