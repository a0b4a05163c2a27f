MANOR steps testbench
* ------------------------------------------------------------------------------
* steps.sp    Fine reach across the bank's major carries
* ------------------------------------------------------------------------------

* Two codes below and one above each of the carries to 16, 32 and 48. The
* sign-off command reads the include in place, so its .control block runs
* after this one.
.control
set codes = ( 14 15 16 17 30 31 32 33 46 47 48 49 )
.endc

.include tune_run.inc
.end
