.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings and the tests that cover them
.. ------------------------------------------------------------------------------

MANOR design review
===================

1. Findings on the plan
-----------------------

The plan was read by reviewers who had no part in it, each working concrete
cases through it by hand. The findings, their fixes and the test or run that
now covers each are listed in the table below. "None yet" means that no test
in the project covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Varactor gates at vdd on the tank with the well on vt sit on the flat
       accumulation side of the C-V curve. The slope is near 13 fF/V a side,
       so reach at slow is 0.4 to 0.8 step and code 0 has about 43 MHz/V.
     - serious
     - Gates AC-coupled through cap_cmim and biased through rhigh from a vdd
       divider (final form in B2).
     - tune bench at every corner (fine_reach, kvco_min, kvco_max)
   * - R2
     - One inverter per bit cannot give both the gate (not band) and the
       junction bias line (band), so an off switch is half on or forward
       biased.
     - moderate
     - Two inverters per bit in bank_switch.
     - tune bench at every corner: the figures fail unless frequency rises
       with code, and the bench prints the off and on switch node voltages
       (bank_off_node_v, bank_on_node_v)
   * - R3
     - A 4-cycle window counts about 16 div64 edges and quantises to 640 MHz,
       so a decision cannot be held to a fixed expectation.
     - serious
     - The whole bench measures each window's carrier frequency and accepts
       a decision that agrees with the floor or the ceiling of the count.
     - whole bench (function_typ, function); tests/test_decisions.py
   * - R4
     - At the fast corner code 0 of a 9.15 GHz typical plan rises to 9.45 to
       9.53 GHz.
     - moderate
     - Typical code 0 planned at 8.9 GHz.
     - tune bench at fast (band_low)
   * - R5
     - A plain TSPC stage tops out below the 6.6 GHz that the first stage
       sees at the slow and hot low-supply corners.
     - moderate
     - cml2cmos with its own current and the TSPC stage sized for 6.6 GHz.
     - divide bench at codes 0 and 63, every corner, and the project's row
       divide_slow_hot (ss, 85 C, 1.08 V). The chain that meets them is in
       section 4
   * - R6
     - DC-coupled cml_div2 clock inputs leave its pair in triode at slow.
     - moderate
     - Clock inputs AC-coupled and biased near vdd - 0.1 V.
     - divide bench at slow with the real buffer
   * - R7
     - A noiseless transient starts from a kick that decays before the bias
       settles, so t90 means nothing.
     - moderate
     - Seeded noise current into the tank, sized from 4kT/Rp, through the
       whole startup and whole runs. t90 is timed from en.
     - startup bench (startup, startup_mismatch); whole bench
   * - R8
     - The buffer output node had no budget and could reach 70 fF a side.
     - lesser
     - At most 60 fF a side, and every bench loads carp/carn with a second
       cml_div2.
     - divide, tune and whole benches with that load
   * - R9
     - Model agreement can be met by construction at codes used in the fit.
     - lesser
     - Three codes held out of the fit.
     - cal bench at every corner: model_agreement judges codes 11, 37 and
       54, which the fit (codes 0, 1, 2, 4, 8, 16, 31, 32 and 63) never
       reads, at all five tune levels
   * - R10
     - The div64-domain counter had no reset, so a stale count could be read
       after en toggles mid-window.
     - lesser
     - en resets both domains asynchronously. The div64 domain's reset
       synchroniser is cleared by the reference domain's reset, which
       falls with en (doc/failures.rst, note 48).
     - logic bench (en dropped inside a window, during the readout and in
       test mode, then a full search checked against the model's best
       code); reset test (logic_reset); flow bench (the two clocks
       asynchronous); tests/test_rtl.py
   * - R11
     - tune_mux gates at mid-rail at slow have little drive, so their
       resistance and noise on vt can be large.
     - lesser
     - Sized for low resistance at mid-rail at slow, noise counted in the FM
       term.
     - noise bench FM term (fm_dbc) at every corner
   * - B1
     - The capacitance at code 63 overran its budget and put code 63 at 11.2
       to 11.6 GHz at typical.
     - serious
     - Re-budgeted per side with a 0.09 pF cap_cmim trim pad.
     - tune bench (band_high); startup bench at slow
   * - B2
     - Non-scaling switch-node loads and MIM mismatch left no reach margin,
       and raising KVCO to cover it broke kvco_max at fast.
     - serious
     - Three varactor sections on taps of one vdd divider, switch-node loads
       that scale with the bit, design reach 1.15 at slow.
     - tune bench (fine_reach, kvco_max, and carry_excess_pct at every
       corner); steps bench with mismatch across the carries
       (fine_reach_mismatch)
   * - B3
     - Gear at 2 ps reads 12 GHz 0.8 % low, and tune runs started like the
       start-up bench cost about 63 minutes a corner.
     - serious
     - One run per code from a full-amplitude .ic, trapezoidal at 2 ps
       with the rule's frequency warping mapped out of each reading, and a
       known-answer test on an ideal LC.
     - tests/test_integration_step.py, tests/test_frequency.py
       (trapezoidal mapping); CI time in the README
   * - B4
     - 150 to 200 ohm buffer loads cannot drive two divider inputs with a
       pole above the carrier.
     - moderate
     - 100 ohm loads at 6 mA, node held to 60 fF a side.
     - divide bench with the second cml_div2; power bench

2. Cases from a second reading
------------------------------

A second reading of the plan and the specification, without simulation,
gave three more cases. They are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band, gain, reach and phase-noise rows are binding on the
       extracted core, but they are judged on the schematic in a
       configuration of kind models. A drawn core with 45 fF a side more than
       the wiring estimate drops slow code 63 from 12.0 to about 11.6 GHz
       while the schematic run still passes.
     - serious
     - The three cells are drawn and their layout keys are in
       signoff/manor.toml, so the rows are judged on their extraction.
     - every bench of signoff/manor.toml simulates the extracted vco_core,
       varactor and cap_array (section 3, D8)
   * - S2
     - At the fast process with 1.08 V the varactor slope returns to about
       37 fF/V while code 63 stays near 12.45 GHz, so KVCO reaches about
       351 MHz/V against 350.
     - moderate
     - Unit capacitor (13.8 to 13.1 fF) and varactor slope (37 to 35 fF/V
       a side at slow) reduced together by 5 %. Fast code 0 sits at 9.41 GHz.
     - row kvco_max_fast_low_supply (tune_top bench, codes 62 and 63, ff,
       85 C, 1.08 V): 303 MHz/V
   * - S3
     - A target written during calibration can end the search on a code whose
       fine range holds neither the old nor the new target.
     - moderate
     - target is sampled with test at the start of the search and held.
     - tests/test_rtl.py (target changed mid-search)

3. Findings on the first cut
----------------------------

The first cut was read on its netlists, benches and the waveforms of a CI
run by a reader who had no part in it, with short probe transients for the
device voltages. The findings and what now covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow, code 63 gave no div64 edge, and at ss, 85 C, 1.08 V div64
       stayed at vdd at codes 0 and 63.
     - serious
     - A second CML divide-by-2 ahead of the converter and four TSPC stages,
       after four recorded attempts at a first TSPC stage for 6.3 GHz
       (doc/failures.rst, notes 19 and 20). The change was reviewed on its
       own (section 4).
     - divide and function at every corner; row divide_slow_hot
   * - D2
     - The divide bench ran Gear at 2 ps, so it proved the chain about 0.8 %
       below the product's carrier.
     - serious
     - The divide bench uses the frequency benches' integration.
     - row divide_carrier (code 63's carrier at least 11.8 GHz, every
       corner)
   * - D3
     - The tail current had about 4.4 % sigma, and the swing crossed 1.2 V
       at about +5 % current.
     - serious
     - Mirror devices of 20 um2, a 400 uA ntail line into eight diode
       fingers, and a tail of 70 fingers of the diode's own 2.5 by 1 um
       (1.15 % sigma).
     - locked row swing_mismatch (tune_top, 8 samples)
   * - D4
     - A code with too little gm rang down from its kick and its windows read
       the tank's own resonance while every figure passed.
     - moderate
     - A code fails unless its last window's swing is at least 0.3 V and
       within 10 % of the window before.
     - every tune, tune_top and steps run; tests/test_tuning.py on LC rings
       from tests/cases/tune_ring.sp
   * - D5
     - An off bank switch saw 1.60 V gate to source at typ and 1.71 V at
       fast, above the 1.5 V that the kit's lv MOS model file states.
     - serious
     - The off gate rests on a 0.3 vdd rail, so the largest peak is an on
       switch's at code 0.
     - stress bench and row device_stress (every corner)
   * - D6
     - tune took about 22 min of analysis a corner and CI 26 min before any
       extraction.
     - moderate
     - The tune rows run in two halves of the code range; the frequency
       benches run at 2 ps and reltol 1e-3 with the trapezoidal warping
       mapped out, and the whole-circuit bench stops its tank noise after
       the start-up (doc/failures.rst, notes 44 and 45).
     - the CI time and CPU table in the README
   * - D7
     - python/manor/frequency.py refused two points at one time, which only
       the decision reader mended.
     - lesser
     - The shared helper ``increasing`` keeps the later point and still
       refuses time that falls; every reader uses it.
     - tests/test_frequency.py (repeated and falling time)
   * - D8
     - Magic cannot extract sg13_hv_svaricap.
     - moderate
     - layout/extract.py takes the varactor's devices from the kit's KLayout
       LVS deck and its wiring capacitance from Magic (``extracted`` key).
     - the varactor's analog configuration (LVS, pex, varactor_slope); every
       bench of signoff/manor.toml
   * - D9
     - A switch turned on conducted only after its nodes discharged through
       57 kohm, so the carrier settled about 43 ns after a change at typ
       against a 50 ns wait, and slower at slow.
     - moderate
     - An NMOS beside each rhigh pulls a switch's nodes down as it turns on,
       rhigh is 20 kohm, and the logic waits 100 ns before a window. At slow
       the carrier is within 100 ppm 50 ns after 32 to 16 and 78 ns after 32
       to 48 (doc/failures.rst, note 35).
     - whole bench with target 950, whose first decision clears bit 5; it
       prints each window's drift from opening to close
       (window1_drift_ppm, window2_drift_ppm)

4. Review of the divider chain change
-------------------------------------

The second CML divide-by-2 (D1) changes the architecture, so the changed plan
was read, with the specification alone, by a reviewer who had no part in
it. The reviewer worked cases by hand and with short probe transients of the
bias, buffer and chain at the corners and crossings. The chain divided by 64
in every case tried, and the power, levels between stages, latch headroom at
ss, 85 C and the count range were found sound. The faults found are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The buffer output carries about 98 fF a side (two first-sizing
       dividers at 35.5 fF each, the buffer's own drains, loads and wire),
       not the 60 fF of the budget, so its pole sits at 16 to 18 GHz rather
       than above 25 GHz. Each clock line drives two 14 um gates, so the
       96 fF coupling cap is 1.7 times their load, not 4 times.
     - moderate
     - The load and the pole are restated from the netlists (README section
       2.1) and the comment in cml_div2 is corrected. The carrier still
       reaches the dividers with margin, so the load was not cut. The divide
       bench prints the buffer's differential output at codes 0 and 63
       (carrier_out_code0_v, carrier_out_code63_v).
     - divide and divide_slow_hot: MANOR's own first divider has the next
       divider's sizing and sits on the same loaded node, and must divide
       at every corner and at ss, 85 C, 1.08 V
   * - C2
     - With no carrier the first divider runs free at 5.4 to 5.7 GHz, so
       div64 reads like an 11 GHz carrier while the core is dead or late.
     - moderate
     - Every check that reads div64 also reads the carrier: the whole bench
       counts no oscillation by the first window and a div64 that is not the
       carrier over 64 in each window as errors, and the divide bench counts
       carrier edges between div64 edges. The first window opens six
       reference cycles (150 ns) after en, three times the 50 ns start-up
       limit.
     - tests/test_decisions.py (no oscillation with div64 running);
       tests/test_divide.py (dead carrier with a free-running divider);
       startup row and the planted fault tail_clamp_on_enable
   * - C3
     - The plan's table gave the first TSPC stage 1.1 to 1.6 GHz, but it is
       clocked at the converter's output, 2.2 to 3.1 GHz.
     - lesser
     - The frequencies are corrected in the README and in failure note 19.
     - divide bench at every corner (the chain behind the converter)
   * - C4
     - The whole circuit had been run at typ and slow only, and a probe of the
       chain found no DC operating point at ff, 85 C without a solver aid.
     - lesser
     - The whole bench keeps its 100 Mohm shunt on every node and is run at
       every corner.
     - function row at typ, slow and fast

5. Review of the model, calibration proof and logic sign-off
------------------------------------------------------------

The real-number model, its fit and the cal bench, the logic bench, and the
logic flow made the plan concrete, and the div64 domain's reset changed (note
48 of doc/failures.rst). The changed plan was read, with the specification
alone, by a reviewer who had no part in it. The reviewer worked the reset
sequences, the count and window arithmetic, the calibration time, the fit,
the logic bench's acceptance rule and the flow constraints by hand, and
found the reset on en, a late div64 start, the count readout crossing, the
count range, the search bookkeeping, the landing accuracy, the acceptance
rule, the calibration time (39.5 us, 46.1 us with the seventh window) and
the en false path sound. The faults found are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The varactor cubic was judged only at the levels it was fitted on. A
       steep curve such as Cv tanh(x / 0.15 V) fits exactly at the five tune
       levels, yet the cubic reads 1.27 Cv against 0.96 Cv at x = 0.3 V,
       turns over at 0.29 V, and gives -1.53 Cv at the rails.
     - moderate
     - Held-out code 37 runs mid-rail +/- 0.25 V in place of +/- 50 mV, so
       model_error_pct also judges levels that the fit never reads. The fit
       fails when the cubic's slope changes sign over 0.2 V to vdd - 0.2 V,
       and the model holds the varactor at its end values outside that
       range instead of extrapolating.
     - cal bench (model_agreement at every corner);
       tests/test_model.py (a turned-over varactor fails the fit, the
       varactor is held outside the fine range); tests/test_calibration.py
       (a miss at a held-out level alone is counted)
   * - M2
     - The count restarted only on a div64 edge, so once div64 stopped every
       later window read the last count again. A dead VCO after the second
       window at target 1036 kept reading 1010 and landed on code 32 with
       done, as if the tank were alive.
     - moderate
     - The div64 domain toggles a flag at the first edge of each window, and
       the reference domain synchronises it. A window in which the flag did
       not move is read as a count of 0.
     - logic bench (div64 stopped low, high, and after the second window:
       every stopped window must read 0 and the search must follow the
       logic's rules from those counts)
   * - M3
     - div64 was timed at 12.4 GHz / 64, only 5 % above 11.8 GHz, while the
       fast corner reaches 12.29 GHz at code 63 and vdd - 0.2 V and about
       12.35 GHz with vtune at vdd.
     - lesser
     - div64 is timed at 13.6 GHz / 64 (4.706 ns), 10 % above the fast
       corner's highest carrier.
     - flow bench (logic_setup and logic_hold at slow and fast)
   * - M4
     - The plan's text gave the synchroniser's input as an unsized 1, which
       Yosys would take as 2'b01 and so never release the div64 domain.
     - lesser
     - The RTL has always written 1'b1. Only the plan's text was wrong.
     - reset test (logic_reset) and logic bench, whose searches would all
       end at code 63 with an unreleased div64 domain; flow bench
       (synthesis of the same source)
   * - M5
     - The kit's global density rules and its 800 um window coverage rules
       fail on the routed logic alone, and they cannot run on a chip that
       the project does not make.
     - lesser
     - The 11 rules are waived at block level and written down with their
       reason: the flow bench prints them as chip_density_rules, apart from
       violations, and the README and the datasheet say so (doc/failures.rst,
       note 49).
     - flow bench (violations counts the router, the antenna check and every
       other rule of the deck)
   * - M6
     - Found later: en high as vdd rises clears no flop; an Icarus run woken
       in FINISHED, band 5, done high, held them for 50 us.
     - moderate
     - Both pin tables require en low as vdd rises.
     - none; a condition of use

6. Review of the amplitude mode
-------------------------------

The amplitude mode (architecture section 9) came with three findings of the
review of the later work. They are listed below with the fix as built and
the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The swing at amp = 16 falls to 0.51 V at code 0 at typ, so a 1.0 V
       target cannot be reached at the low codes and the search runs to the
       DAC's top. A tail at 1.375 times today's would draw about 20.8 mW at
       typ, over the 20 mW of the power row.
     - serious
     - The carrier path was cut from 13.286 to 9.736 mW at typ (buffer at
       5.0 mA, both CML dividers resized). The DAC's top code gives about
       1.65 times the tail current of amp = 16 (DC runs of bias and core).
       The amplitude mode's swing row reads
       "0.88 to 1.15 V where the DAC's top reaches the target, else the top
       code's own swing".
     - rows carrier_power and power_amp (power bench at typ, band code 0,
       amp = 31); amplitude bench; amp_swing (cal bench, model at every band
       code and corner)
   * - A3
     - A linear search run to its landing on transistors takes about 22 min
       a corner.
     - moderate
     - manor_amp is a binary search of five decisions. The amplitude bench
       runs the first two decisions on transistors at codes 0 and 63 and
       judges each against the swing that the run measures. The full search
       is proven on the model.
     - amplitude row at every corner; amp_swing, amp_cal_code,
       amp_cal_time and amp_cal_contains (cal bench); CPU table of the README
   * - A5
     - The plan's error stack of 1.1, 1.03 and 1.025 gives 1.161 V, over its
       own 1.15 V ceiling, and leaves out the detector's gain spread.
     - lesser
     - The detector and comparator are held to 2 % of the swing they should
       trip at, which follows ibias in rppd at the corner, over 8 mismatch
       samples and over the corners, with the coupling divider and follower
       gain in the transistor runs. The model's target follows the same
       threshold at each corner.
     - rows trip_error (trip bench, 8 samples at typ), trip_corner_error
       (trip bench at every corner) and amplitude; amp_swing

The plan as built differs from section 9 in five ways: the carrier path's
sizing, the DAC's split (100 uA fixed and 18.75 uA a step), a valley
detector of PMOS followers, the recount of the landing code after the
amplitude search, and the model's swing form. The changed plan was read,
with the specification alone, by a reviewer who had no part in it and who
worked the cases by hand. The power at typ with the DAC at its top, the
comparator's metastability, the hold node's settling (about 13 ns for the
largest step against 75 ns), the coupling divider over the MIM corner
(+/-0.7 %) and the rounding of the recount with a quantised step were found
sound. The faults found are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Seven band windows (44.8 us) and a recount window (6.4 us) take
       about 53.6 us with the waits, over the 50 us of the specification.
     - serious
     - Already in the logic: with a recount to come, the band search gives
       code 0 no window of its own, and the recount reads that code. The
       longest calibration in the mode is 46.87 us.
     - amp_cal_time (cal bench, every corner); logic bench (time of every
       case, both modes)
   * - P2
     - From amp = 16 the first step up is to amp = 24, a current ratio of
       1.374, not 1.2. A code that reads just under the target at amp = 16
       visits about 1.26 V for 100 ns.
     - serious
     - No change. Only a code that reads below the target at amp = 16 steps
       up, and code 63 reads above it, so code 63 at amp = 24 bounds every
       swing that the search visits. The stress bench runs that case at the
       fast corner. The steady swing is judged by amp_swing.
     - device_stress_amp (stress bench at fast, amp = 24); amp_swing
   * - P3
     - The search was read as landing on the highest code below the target,
       which with rppd 10 % low, one step and 2 % of error gives 0.848 V.
     - moderate
     - No change. manor_amp lands on the lowest code that reads above the
       target (the code after the last decision read below, plus one). The
       model's target follows rppd at each corner.
     - logic bench (landing against the model's lowest code above, every
       amplitude-mode case); amp_swing at every corner
   * - P4
     - Near the target a step of the DAC moves the swing by 3.6 to 3.9 %
       at code 63, typ, against the plan's 2.5 %.
     - moderate
     - Not made. A sixth bit would fit the time after P1. The steady swing
       window of 0.88 to 1.15 V, which the step budget serves, is judged
       directly on the model at every band code and corner.
     - amp_swing (cal bench, every corner)
   * - P5
     - Follower and mirror mismatch at the sizes of the first cut gives about
       4 % at 3 sigma against 2 %.
     - moderate
     - The threshold current's mismatch dominated at first (2.0 % sigma
       over 16 seeds). It now has a line of its own off the ibias diode
       (doc/failures.rst, notes 77 to 79), with a sigma of 0.75 %. Over 8
       samples the trip's sigma is 1.4 % and the worst sample lies 2.5 %
       off, so trip_error stays unmet (note 81). The followers, the replica
       and the comparator were not resized.
     - trip_error (8 samples at typ), listed in signoff/pending
   * - P6
     - A recount that moves the code past 0 or 63 wraps round, a negative
       step moves the code the wrong way, and a count of 0 moves it far.
     - serious
     - The step is the absolute difference of the last two band windows'
       counts, which are always neighbouring codes, the code stops at 0 and
       63, and a step of 0 leaves it. A recount window that alone reads 0
       moves the code towards 63, one code a cycle. The carrier is then
       dead and no code is right, so this was left.
     - logic bench and tests/rtl/manor_cal_tb.sv (moves up and down, both
       ends, div64 stopped)
   * - P7
     - Code 0 at 9.49 GHz at amp = 16 moves to 9.54 GHz at amp = 31, so
       9.5 GHz can fall outside its fine range in the mode.
     - moderate
     - The six targets, 9.5 and 11.8 GHz among them, are judged at the
       landing amplitude code.
     - amp_cal_contains (cal bench, every corner)
   * - P8
     - A DAC that follows the live amp_en pin moves the carrier after done,
       and a short en pulse in the recount gives a short count.
     - moderate
     - amp_en is sampled with test and target, amp stays until the next
       calibration, and en low resets the logic, the recount included.
     - logic bench (amp_en changed between runs, en dropped in the recount
       window); reset test
   * - P9
     - The phase-noise gain at code 0 at fast may sit near 3 dB.
     - moderate
     - The noise bench is run on transistors at code 0 at the landing
       amplitude code at every corner.
     - amp_phase_noise_gain (cal bench, every corner)
   * - P10
     - The DAC's top is not where the power reaches 20 mW.
     - lesser
     - A 20 mW top needs about twice the amp = 16 current, which a 5-bit
       binary DAC with amp = 16 at 400 uA cannot give with a positive fixed
       part (31/16 is the most), and it would widen the step. The top is
       set by the step and stays under the power limit.
     - power_amp (power bench at typ, band code 0, amp = 31)
