Ideal LC at 12 GHz under the frequency bench method
* ------------------------------------------------------------------------------
* integration_lc.sp    Ideal 12 GHz LC under the frequency bench method
* ------------------------------------------------------------------------------

.include ../../benches/integration.inc

* 0.25 nH a side with 0.7036 pF a side resonates at 12 GHz
.param lside = 0.25n
.param cside = {1 / ((2 * 3.141592653589793 * 12e9)**2 * lside)}

la a 0 {lside}
lb b 0 {lside}
ca a 0 {cside}
cb b 0 {cside}
.ic v(a)=0.6 v(b)=-0.6

.control
save v(a) v(b)
tran $&freq_step 10n 0 $&freq_step uic
wrdata integration_lc.txt v(a) v(b)
.endc

.end
