* ------------------------------------------------------------------------------
* integration.inc    Integration method and step of frequency benches
* ------------------------------------------------------------------------------

* Trapezoidal reads 12 GHz theta^2/12 low, 0.19 % at 2 ps, and the post
* scripts map that back (manor.frequency.trapezoidal_frequency). At typ,
* code 63, the mapped figures at 1.0, 1.4 and 2 ps lie within 0.003 % of a
* 0.35 ps run. reltol 1e-3 moves them by under 0.001 % against 1e-4 and
* costs 35 % less run time with the 2 ps step (doc/failures.rst).
.options method=trap reltol=1e-3
.csparam freq_step=2e-12
