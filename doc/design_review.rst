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
     - divide bench at codes 0 and 63, every corner: met at typ and fast,
       missed at slow code 63 and at the ss, 85 C crossing (listed in
       signoff/pending)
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
     - none yet (the real-number model and its cal bench are not built)
   * - R10
     - The div64-domain counter had no reset, so a stale count could be read
       after en toggles mid-window.
     - lesser
     - en resets both domains asynchronously.
     - tests/test_rtl.py (en dropped mid-search); the logic bench and flow
       are not built yet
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
     - tune bench (fine_reach, kvco_max); steps bench with mismatch
       (fine_reach_mismatch, carry excess)
   * - B3
     - Gear at 2 ps reads 12 GHz 0.8 % low, and tune runs started like the
       start-up bench cost about 63 minutes a corner.
     - serious
     - One run per code from a full-amplitude .ic, trapezoidal at 1.4 ps,
       and a known-answer test on an ideal LC.
     - tests/test_integration_step.py; CI time in the README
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
     - The tune and noise benches must load the extracted vco_core, varactor
       and cap_array at each corner once the core is drawn.
     - none yet (the core is not drawn; listed in signoff/pending)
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
