.. ------------------------------------------------------------------------------
.. crossings.rst    Runs at the crossings of the corners
.. ------------------------------------------------------------------------------

MANOR corner crossings
======================

1. What is run
--------------

The locked corners pair the slow transistors with cold and the low supply,
and the fast transistors with hot and the high supply. The ranges of the
specification also allow the crossings listed in the table below, and
``make crossings`` (tools/crossings.sh) runs the shortest bench of each
block once at each of them, outside CI. crossings/manor.toml includes
signoff/manor.toml and adds the two passive crossings as corners, and the
temperature and supply crossings are the locked corners with ``--at``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 16 38

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - MIM, rhigh, HBT
     - Command
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - ``signoff sim crossings/manor.toml BENCHES --corner slow --at temp=85``
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - ``signoff sim crossings/manor.toml BENCHES --corner fast --at vdd=1.08``
   * - slow_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - ``signoff sim crossings/manor.toml BENCHES --corner slow_bcs,fast_wcs``
   * - fast_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - (the same run as slow_bcs)

The benches are the blocks' shortest ones: tune, both halves, for the tank
(it is the shortest that prints the fine reach of every code), noise for
the phase noise, startup for the core and bias, divide for the buffer and
the divide-by-64 chain, and stress for the device voltages. Every bench
simulates the drawn core's extraction (vco_core and varactor from the
project's extraction, cap_array from Magic's) with the other blocks as
schematics, as signoff/manor.toml sets them. ``signoff sim`` runs no DRC, LVS
or extraction check of its own and so labels each row "met on the
schematic"; the run folders' cells.spice files hold the extracted cells.
Mismatch is not run at the crossings. The amplitude mode's shortest bench
is run on its own (section 3). CROSSING_JOBS sets the cores of each of the
three runs (3 by default).

2. Crossing run of 2026-12-25
-----------------------------

This run used the benches of commit df78640, with the carrier path's power
cut, the amplitude detector on the tank and the frequency benches at 4 ps
(doc/failures.rst, note 53), and ``CROSSING_JOBS=2``. Its output is
build/crossings/NAME.txt and NAME.table.md, and its ngspice runs took
97 min of CPU. The worst figure of each row at each crossing is given in
the table below. The divide bench's row divide_slow_hot is that bench at
85 C, so at slow_bcs it is the crossing of ss, 1.08 V and 85 C with the bcs
passives.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Limit
     - slow_hot
     - fast_low
     - slow_bcs
     - fast_wcs
   * - band_low
     - at most 9.5 GHz
     - 8.761
     - 9.370
     - 9.441
     - 8.732
   * - band_high
     - at least 11.8 GHz
     - 11.955
     - 12.123
     - 12.310
     - 11.787
   * - kvco_min
     - at least 50 MHz/V
     - 124.9
     - 144.4
     - 139.6
     - 136.6
   * - kvco_max
     - at most 350 MHz/V
     - 285.5
     - 290.8
     - 269.9
     - 300.6
   * - fine_reach
     - at least 1 step
     - 1.022
     - 1.254
     - 1.232
     - 1.438
   * - swing
     - at most 1.2 V
     - 0.972
     - 0.956
     - 1.058
     - 1.022
   * - phase_noise
     - at most -100 dBc/Hz
     - -108.6
     - -107.8
     - -110.2
     - -108.7
   * - startup
     - at most 50 ns
     - 22.4
     - 16.2
     - 13.6
     - 16.8
   * - divide
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
   * - divide_carrier
     - at least 11.8 GHz
     - 11.960
     - 12.126
     - 12.317
     - 11.792
   * - divide_slow_hot
     - at most 0 errors
     - 0
     - 0
     - 2
     - 0
   * - divide_next
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
   * - device_stress
     - at most 1.5 V
     - 1.089
     - 1.092
     - 1.100
     - 1.332
   * - device_stress_amp
     - at most 1.5 V
     - 1.207
     - 1.210
     - 1.306
     - 1.365

Three rows were missed, all at the passive crossings. band_high and
divide_carrier read 11.787 and 11.792 GHz at fast_wcs, because the run's
cap_array was still drawn with the trim pad from before the amplitude
detector (doc/failures.rst, note 75), and divide_slow_hot gave no div64
edges at slow_bcs at 85 C, because the second CML divider stopped on the
bcs rppd sheet (note 74). Both were repaired, and the rows that they touch
were run again (section 4). tools/crossings.sh now stops when the drawn
layout is older than its sources. The other rows were met, and the thinnest
margins are the fine reach at slow_hot (1.022 steps) and the bottom code at
slow_bcs (9.441 GHz on the older drawing, 9.462 GHz after it). In the
amplitude mode's stress row the search's largest swing (code 63 at
amp = 24) gives 1.365 V at fast_wcs.

3. Amplitude mode at the crossings
----------------------------------

The amplitude bench, the shortest run of the mode on transistors, was run
at ss, -40 C, 1.32 V and at ff, 85 C, 1.08 V, each at band codes 0 and 63
(``signoff sim crossings/manor.toml amplitude --corner slow --at vdd=1.32``
and ``--corner fast --at vdd=1.08``, commit 8cad33a). Both of the search's
decisions read the swing that the run measured correctly at both codes, as
the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 14 14 14

   * - Crossing
     - Code
     - Target (V)
     - Swing at amp 16 (V)
     - Next amp
     - Swing at that amp (V)
     - Errors
   * - ss, -40 C, 1.32 V
     - 0
     - 1.089
     - 0.515
     - 24
     - 0.724
     - 0
   * - ss, -40 C, 1.32 V
     - 63
     - 1.089
     - 1.120
     - 8
     - 0.825
     - 0
   * - ff, 85 C, 1.08 V
     - 0
     - 0.910
     - 0.489
     - 24
     - 0.677
     - 0
   * - ff, 85 C, 1.08 V
     - 63
     - 0.910
     - 0.953
     - 8
     - 0.697
     - 0

A code and amp found at one temperature hold when the die moves to the
other, because the logic searches again only when en rises. The cal bench
was run at slow (-40 C) and at slow at 85 C (``signoff sim
signoff/manor.toml cal --corner slow`` and ``--corner slow --at temp=85``),
and the model's search landed code 63 on amp 18 cold and amp 22 hot, with
code 0 on the DAC's top at both. Each pair was then run on transistors at
the other temperature with the noise bench at that code and amp (``noise
--corner slow --at temp=85 --at code=63 --at amp=18`` and ``noise --corner
slow --at code=63 --at amp=22``). The swings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Found at
     - Code, amp
     - Run at
     - Swing (V)
     - Against
   * - ss, 1.08 V, -40 C
     - 63, 18
     - 85 C
     - 1.024
     - target 1.112 V at 85 C
   * - ss, 1.08 V, 85 C
     - 63, 22
     - -40 C
     - 1.203
     - 1.2 V of the swing row, 1.15 V of amp_swing

A code calibrated hot and then cooled to -40 C overshoots the mode's steady
window and lies 3 mV over the swing row's 1.2 V, which the specification
judges with amp_en low. The system must therefore run en again after a
large fall in temperature when the mode is on. The phase noise at that
point was -111.5 dBc/Hz (Leeson estimate).

4. Reruns after the repairs
---------------------------

A crossing run after the carrier path's power cut and the amplitude
detector missed two rows. divide_slow_hot gave no div64 edges at slow_bcs,
85 C, because the second CML divider stopped on the bcs rppd sheet
(doc/failures.rst, note 74), and its loads are now 14 um long. band_high
and divide_carrier read 11.787 and 11.792 GHz at fast_wcs, because the run
extracted a cap_array drawn with the trim pad from before the detector
(note 75). The design at the commit that adds this section gave the figures
in the table below, each from one ``signoff sim crossings/manor.toml`` run
with the freshly drawn layout.

.. list-table::
   :header-rows: 1
   :widths: 22 24 18 36

   * - Row
     - Crossing
     - Figure
     - Options
   * - band_high
     - fast_wcs, half 1
     - 11.832 GHz
     - ``tune --corner fast_wcs --at half=1``
   * - band_low
     - slow_bcs, half 0
     - 9.462 GHz
     - ``tune --corner slow_bcs --at half=0``
   * - fine_reach
     - slow_bcs, half 0
     - 1.232 steps
     - ``tune --corner slow_bcs --at half=0``
   * - fine_reach
     - fast_wcs, half 1
     - 1.505 steps
     - ``tune --corner fast_wcs --at half=1``
   * - divide_carrier
     - fast_wcs
     - 11.837 GHz
     - ``divide --corner slow_bcs,fast_wcs``
   * - divide
     - slow_bcs, fast_wcs
     - 0 errors
     - ``divide --corner slow_bcs,fast_wcs``
   * - divide_slow_hot
     - slow_bcs, 85 C
     - 0 errors
     - ``divide --corner slow_bcs --at temp=85``
   * - divide
     - fast_low
     - 0 errors
     - ``divide --corner fast --at vdd=1.08``

The divide bench also gave 0 errors at typ, slow and fast and at each of
them at 85 C. carrier_power reads 9.74 mW at typ. The second divider's
output at code 63, slow_bcs, 85 C is 0.18 V (peak differential) in a probe
run, against 0.25 V at slow, 85 C with the 12 um loads (note 64), so that
crossing is the divider chain's thinnest.

5. Earlier runs
---------------

5.1 Crossing run of 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run used the benches of the commit that adds this file: frequency
benches at 2 ps with the trapezoidal warping mapped out (doc/failures.rst,
note 45). Its output is build/crossings/NAME.txt and NAME.table.md. The
worst figure of each row at each crossing is given in the table below. Every
row is met at every crossing, and no block stopped working.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - Limit
     - slow_hot
     - fast_low
     - slow_bcs
     - fast_wcs
   * - band_low
     - at most 9.5 GHz
     - 8.780
     - 9.390
     - 9.461
     - 8.750
   * - band_high
     - at least 11.8 GHz
     - 11.988
     - 12.155
     - 12.341
     - 11.818
   * - kvco_min
     - at least 50 MHz/V
     - 123.1
     - 142.6
     - 136.6
     - 133.4
   * - kvco_max
     - at most 350 MHz/V
     - 279.7
     - 285.6
     - 263.4
     - 293.1
   * - fine_reach
     - at least 1 step
     - 1.012
     - 1.237
     - 1.209
     - 1.433
   * - swing
     - at most 1.2 V
     - 0.978
     - 0.964
     - 1.069
     - 1.028
   * - phase_noise
     - at most -100 dBc/Hz
     - -108.5
     - -107.8
     - -110.1
     - -108.7
   * - startup
     - at most 50 ns
     - 16.7
     - 11.4
     - 9.8
     - 12.9
   * - divide
     - at most 0 errors
     - 0
     - 0
     - 0
     - 0
   * - divide_carrier
     - at least 11.8 GHz
     - 11.992
     - 12.158
     - 12.348
     - 11.823
   * - device_stress
     - at most 1.5 V
     - 1.092
     - 1.092
     - 1.104
     - 1.332

The divide bench at slow_hot is also the row divide_slow_hot, which the
project keeps in signoff/manor.toml, so that crossing of the divider chain
runs in CI as well; the crossing run found 0 errors there at every crossing.

The margins are thinnest at three places. At fast_wcs, the fast transistors
with the wcs passives, the top code reaches 11.818 GHz in the tune bench and
11.823 GHz in the divide bench, 0.15 % above 11.8 GHz. At slow_hot the least
fine reach is 1.012 steps, in half 0. At slow_bcs the bottom code is at
9.461 GHz, 39 MHz under 9.5 GHz. All three are met, so no block was changed
for them and no row was added.

5.2 Runs before 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first crossing run, on the same day with the benches at 1.4 ps and
reltol 1e-4 and the raw zero-crossing readings (0.093 % low at 12 GHz), also
met every row at every crossing. Its figures differed from those above by
that bias and no more: band_high at fast_wcs 11.808 GHz, band_low at
slow_bcs 9.455 GHz, fine_reach at slow_hot 1.012 steps, divide_carrier at
fast_wcs 11.813 GHz.

While the divider chain was being repaired (doc/design_review.rst, D1) the
divide bench was run on the schematic chain at its two transistor-and-
temperature crossings: ss, 85 C, 1.08 V gave 0 errors at codes 0 and 63
(carrier 8.818 and 12.250 GHz), and ff, 85 C, 1.08 V gave 0 errors (9.481
and 12.406 GHz). Before that repair the chain gave no div64 edges at either
code at ss, 85 C, 1.08 V, which is the failing case of D1.

