MANOR steps testbench
* ------------------------------------------------------------------------------
* steps.sp    Fine reach across the bank's major carries
* ------------------------------------------------------------------------------

* The code either side of each of the carries to 16, 32 and 48. The sign-off
* command reads the include in place, so its .control block runs after this
* one.
.control
set codes = ( 15 16 31 32 47 48 )
.endc

.include tune_run.inc
.end
