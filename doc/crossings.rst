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
Mismatch is not run at the crossings.

2. Crossing run of 2026-12-24
-----------------------------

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

3. Earlier runs
---------------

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

4. Reruns after the carrier path cut
------------------------------------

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
