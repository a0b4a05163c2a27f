* ------------------------------------------------------------------------------
* integration.inc    Integration method and step of frequency benches
* ------------------------------------------------------------------------------

* Trapezoidal reads 12 GHz theta^2/12 low, 0.19 % at 2 ps, and the post
* scripts map that back (manor.frequency.trapezoidal_frequency). At code 63,
* ff, 1.08 V and 85 C, the mapped figures at 1.0, 1.4 and 2 ps lie within
* 0.003 % of a 0.35 ps run, and reltol 1e-3 moves them by under 0.001 %
* against 1e-4. 2 ps with reltol 1e-3 takes 35 % less run time than 1.4 ps
* with 1e-4 (doc/failures.rst, note 45).
.options method=trap reltol=1e-3
.csparam freq_step=2e-12
