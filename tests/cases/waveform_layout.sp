Column layout of wrdata for transient and ac vectors
* ------------------------------------------------------------------------------
* waveform_layout.sp    Column layout of wrdata output
* ------------------------------------------------------------------------------

va a 0 pwl(0 0 1n 1)
vb b 0 dc -0.5
ra a 0 1k
rb b 0 1k

* 1 mA into 1 kohm parallel 1 pF, corner at 159.15 MHz
ic 0 c dc 0 ac 1m
rc c 0 1k
cc c 0 1p

.control
save v(a) v(b) v(c)
tran 10p 1n
wrdata waveform_tran.txt v(a) v(b)
ac lin 3 100meg 300meg
wrdata waveform_ac.txt v(c)
.endc

.end
