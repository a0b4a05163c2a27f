MANOR tune testbench
* ------------------------------------------------------------------------------
* tune.sp    Band and fine-tune frequency over one half of the codes
* ------------------------------------------------------------------------------

* Half 0 runs codes 0 to 32 and half 1 codes 31 to 63, so that every reach
* and carry step lies inside one half.
.param half=0
.csparam half={half}

* The sign-off command reads the include in place, so its .control block
* runs after this one.
.control
if half = 0
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 )
else
  set codes = ( 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
end
.endc

.include tune_run.inc
.end
