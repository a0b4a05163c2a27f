* ------------------------------------------------------------------------------
* integration.inc    Integration method and step of frequency benches
* ------------------------------------------------------------------------------

* Trapezoidal reads 12 GHz theta^2/12 low, 0.093 % at 1.4 ps.
.options method=trap
.csparam freq_step=1.4e-12
