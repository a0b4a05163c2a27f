LC rings under the tune bench windows
* ------------------------------------------------------------------------------
* tune_ring.sp    Sustained and decaying LC rings in tune-run format
* ------------------------------------------------------------------------------

.include ../../benches/integration.inc

* 0.25 nH and 1 pF a side, 10.07 GHz. Each side starts at 0.5 V, so the
* differential amplitude starts at 1 V. The parallel loss sets the
* envelope's time constant 2 R C: 30 ns for 15 kohm, 3 ns for 1.5 kohm.
la a 0 0.25n
lb b 0 0.25n
ca a 0 1p
cb b 0 1p
ra a 0 1e12
rb b 0 1e12
.ic v(a)=0.5 v(b)=-0.5

* Tune levels and measure windows of the tune bench at vdd = 1.2 V
.param first=3n large=3.5n small=1.5n measure=0.8n edge=50p
.param t1={first+measure}
.param t2={t1+large+measure}
.param t3={t2+small+measure}
.param t4={t3+small+measure}
.param t5={t4+large+measure}
.csparam tstop={t5}
vts     vts 0 PWL(0 0.2 {t1} 0.2 {t1+edge} 0.55 {t2} 0.55 {t2+edge} 0.6
+                 {t3} 0.6 {t3+edge} 0.65 {t4} 0.65 {t4+edge} 1.0)
rts     vts 0 1k
vwin    win 0 PWL(0 0 {first} 0 {first+1p} 1 {t1} 1 {t1+1p} 0
+                 {t2-measure} 0 {t2-measure+1p} 1 {t2} 1 {t2+1p} 0
+                 {t3-measure} 0 {t3-measure+1p} 1 {t3} 1 {t3+1p} 0
+                 {t4-measure} 0 {t4-measure+1p} 1 {t4} 1 {t4+1p} 0
+                 {t5-measure} 0 {t5-measure+1p} 1 {t5} 1)
rwin    win 0 1k

.control
set wr_singlescale
save v(a) v(b) v(vts) v(win)
foreach loss 1e12 15k 1.5k
  alter ra = $loss
  alter rb = $loss
  tran $&freq_step $&tstop 0 $&freq_step uic
  wrdata ring_{$loss}.dat v(a)-v(b) v(vts) v(win)
  destroy all
end
.endc

.end
