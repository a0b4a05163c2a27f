* ------------------------------------------------------------------------------
* manor_amp_cosim.spice    Bridges and d_cosim instance of manor_amp alone
* ------------------------------------------------------------------------------

.subckt manor_amp_cosim ref en start above amp0 amp1 amp2 amp3 amp4 amp_done vdd vss

* Input bridges
* One threshold at mid-supply, so that no input is ever unknown
aref    [ref]    [dref]    manor_amp_in_bridge
aen     [en]     [den]     manor_amp_in_bridge
astart  [start]  [dstart]  manor_amp_in_bridge
aabove  [above]  [dabove]  manor_amp_in_bridge
.model manor_amp_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Logic
* Element order follows the wrapper's vectors, top bit first:
* ins = {en, start, above, ref_clk}, outs = {amp_done, amp}
aamp [den dstart dabove dref] [ddone damp4 damp3 damp2 damp1 damp0] manor_amp_logic
.model manor_amp_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/manor_amp.vvp"] delay=10p

* Output bridges, levels from the vdd parameter and referred to ground
aout [damp0 damp1 damp2 damp3 damp4 ddone] [amp0 amp1 amp2 amp3 amp4 amp_done]
+    manor_amp_out_bridge
.model manor_amp_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends manor_amp_cosim
