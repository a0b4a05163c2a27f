* ------------------------------------------------------------------------------
* integration.inc    Integration method and step of frequency benches
* ------------------------------------------------------------------------------

* Trapezoidal reads 12 GHz theta^2/12 low, 0.76 % at 4 ps, and the post
* scripts map that back (manor.frequency.trapezoidal_frequency). At codes 62
* and 63, ff, 1.08 V and 85 C (12.16 GHz), the mapped readings at 4 ps lie
* 0.015 % and at 2 ps 0.003 % below a 1 ps run, with KVCO, fine range and
* swing within 0.1 %. At typ, codes 0 to 63, 4 ps moves mid-rail frequencies
* by at most 0.018 %, KVCO by 0.6 % and the fine range by 0.44 % against 2 ps,
* and takes about 45 % less run time (doc/failures.rst, notes 45 and 53).
.options method=trap reltol=1e-3
.csparam freq_step=4e-12
