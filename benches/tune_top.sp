MANOR top-code tune testbench
* ------------------------------------------------------------------------------
* tune_top.sp    Fine-tune gain at the two top codes
* ------------------------------------------------------------------------------

* The sign-off command reads the include in place, so its .control block
* runs after this one.
.control
set codes = ( 62 63 )
.endc

.include tune_run.inc
.end
