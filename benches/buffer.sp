MANOR carrier buffer output pole
* ------------------------------------------------------------------------------
* buffer.sp    Carrier buffer into both divider inputs, AC
* ------------------------------------------------------------------------------

.include ../spice/manor.spice

* ------------------------------------------------------------------------------
* Bias and loads
* ------------------------------------------------------------------------------

vsup    vdd 0 {vdd}
ibias   vdd ibias 100u
* tail DAC at code 16, ndet unloaded
xbias   ibias vdd 0 0 0 0 vdd ntail nbuf ndiv ndet nthr vdd 0         bias

* The coil's centre tap holds the tank at vdd, less a few mV across the coil
* halves, so the pair's gates sit at vdd.
voutp   outp 0 dc {vdd} ac 0.5
voutn   outn 0 dc {vdd} ac 0.5 180

xbuf    outp outn carp carn nbuf vdd 0                                cml_buffer
xdiv    carp carn halfp halfn ndiv vdd 0                              cml_div2
xnext   carp carn nextp nextn ndiv vdd 0                              cml_div2
+       rload=3.5u wpair=10u wclock=14u wcouple=8u nmirror=2

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The pole is read 3 dB down from the gain at 100 MHz, which lies above the
* dividers' coupling corner and far below the pole.
.control
save v(carp) v(carn)
ac dec 400 100meg 100g
let gain = db(v(carp) - v(carn))
meas ac gain_db find gain at=100e6
let edge = gain_db - 3
meas ac pole_hz when gain=$&edge fall=1
let pole_ghz = pole_hz / 1e9
echo "gain_db = $&gain_db"
echo "pole_ghz = $&pole_ghz"
rusage
.endc
.end
