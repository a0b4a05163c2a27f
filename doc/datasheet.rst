.. ------------------------------------------------------------------------------
.. datasheet.rst    MANOR datasheet
.. ------------------------------------------------------------------------------

MANOR self-calibrating 9.5 to 11.8 GHz LC VCO
=============================================

1. Description
--------------

MANOR is an LC VCO for the IHP SG13G2 PDK that drives the divide-by-2 and
divide-by-4 LO chain of a Wi-Fi and Bluetooth microcontroller. An NMOS
cross-coupled pair of sg13_lv devices with an NMOS tail drives a lumped
0.5 nH centre-tapped coil with a Q of 15. The coarse frequency is set by a
6-bit binary bank of 63 cap_cmim units, and the fine frequency by an
accumulation-mode varactor that is AC-coupled to the tank. Each off switch
of the bank has its drain and source pulled to vdd through rhigh resistors
by a driver of its own bit, which reverse-biases its junctions and lowers
its capacitance.

A CML buffer drives the carrier outputs (carp, carn) and a divide-by-64
chain of two CML divide-by-2 stages, a CML-to-CMOS converter and four TSPC
stages. The calibration logic counts div64 against the 40 MHz reference and
runs a binary search of the band code each time en rises. With amp_en high
it then runs a search of the tail current, so that the swing sits just
above 1.0 V peak differential (section 8). It then passes vtune to the
varactor and asserts done. The block diagram is shown below.

.. code-block:: text

    ibias ──► bias (tail DAC) ── ntail, nbuf, ndiv, ndet ────────────┐
    en ─────►      ▲ amp[4:0]                                         │
           ┌───────┼──────── tank ──────────────────┐            ┌────▼──────┐  carp, carn
           │ coil   cap_array + bank_switch         ├─ outp ────►│cml_buffer ├──► next divider
           │ vco_core (pair, tail)  varactor        ├─ outn ────►│           ├─► cml_div2 ─► cml_div2 ─► cml2cmos
           └──────▲─────────────────▲──────┬────────┘            └───────────┘   ─► 4 x tspc_div2 ─► div64
              band[5:0]        vt ◄─ tune_mux ◄─ vtune, park                                │
                  │                        └─► amp_detect ─► amp_compare ─► above           │
           ┌──────┴─────────────────┴──── manor_cal + manor_amp ◄── ref, en, test, amp_en, target
           └─► done, amp[4:0]                                                   ◄───────────┘

The drawn core contains vco_core, varactor and cap_array. The coil, the bank
switches, the tune multiplexer, the bias, the amplitude detector and
comparator, the buffer and the divider chain are schematics with estimated
wire loads.

2. Pins
-------

The pins of the top-level subcircuit manor (spice/manor.spice) are listed in
the table below. Every analog pin is referred to vss.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - One domain for the analog blocks and the logic
   * - ibias
     - in
     - Bias current of 100 uA, sunk from vdd into the macro
   * - vtune
     - in
     - Fine-tune voltage from the loop filter
   * - ref
     - in
     - 40 MHz reference clock, CMOS levels
   * - en
     - in
     - Low holds the VCO off and the logic in reset. A rising edge with vdd in its
       range starts calibration. Must be low while vdd comes up, as the logic has
       no power-on reset
   * - test
     - in
     - Count window of 4 reference cycles in place of 256
   * - target[10:0]
     - in
     - Target count, f_target / 10 MHz (950 for 9.5 GHz)
   * - carp, carn
     - out
     - Differential carrier into the next divider's input load
   * - div64
     - out
     - Carrier divided by 64, CMOS levels
   * - amp_en
     - in
     - Runs the amplitude search after the band search. Low holds amp at 16
   * - band[5:0]
     - out
     - Band code. A higher code is a higher frequency
   * - amp[4:0]
     - out
     - Tail DAC code. amp = 16 gives the tail current of amp_en low
   * - done
     - out
     - Calibration finished. band is final and vtune reaches the varactor

test, target and amp_en are sampled together on the third reference edge
after en rises and are held for the whole search. All three must be stable from the rising
edge of en until 75 ns after it. A later change of any of them takes effect
at the next rising edge of en.

3. Operating conditions
-----------------------

The operating range is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Bias current, ibias
     -
     - 100
     -
     - uA
   * - Reference clock, ref
     -
     - 40
     -
     - MHz
   * - Fine-tune voltage, vtune
     - 0.2
     -
     - vdd - 0.2
     - V

Every row of the specification is judged at the three corners in the table
below, as signoff/manor.limits.toml locks them. The crossings that the range
also allows (ss at 85 C, ff at 1.08 V, and the passive corners against the
transistor corners) are run outside CI and recorded in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 34

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors, MIM, HBT
   * - typ
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs

4. Electrical characteristics
-----------------------------

The figures of sections 4 to 10 come from the CI run named in the README's
section 2 (``bash .ci/run`` with an empty HOME on a clean clone of commit
78c0fa9, 2026-12-25). Its three analog configurations ended SIGNOFF PASS,
and the rows of signoff/manor.toml that it left unmet (trip_error and
swing_model_agreement at fast) stand in signoff/pending. The varactor's C-V curves come from the separate run of the
cell_varactor testbench that section 5.3 names.

.. include:: datasheet/source.rst

Each figure in the table below is the worst one at its corner over the runs
of its row (both tune halves, every mismatch sample). An empty cell is a
corner at which the row is not judged. "extracted core" means that every run
of the row's testbench simulated the extraction of the drawn vco_core,
varactor and cap_array, with the other blocks as schematics. "extracted
cell" means one drawn cell alone, from its own analog configuration.

.. csv-table::
   :file: datasheet/electrical.csv
   :header-rows: 1
   :widths: 40 13 8 8 8 8 15

5. Tuning
---------

5.1 Tuning curves
~~~~~~~~~~~~~~~~~

The plot below gives the frequency of every band code at mid-rail, with the
fine range from vt = 0.2 V to vdd - 0.2 V shaded, at each corner. The grey
lines are 9.5 and 11.8 GHz. The curves come from the tune_table.csv files of
the tune testbench (extracted core), which runs the codes in two halves.
A code run in both halves is taken from the first.

.. image:: datasheet/tuning.png

5.2 Tuning gain
~~~~~~~~~~~~~~~

KVCO is the slope between mid-rail - 50 mV and mid-rail + 50 mV of the same
tune tables. It is shown against the code in the plot below, with the grey
lines at the limits of 50 and 350 MHz/V.

.. image:: datasheet/kvco.png

5.3 Varactor
~~~~~~~~~~~~

The varactor has three sections of sg13_hv_svaricap pairs whose gates are
biased from taps of one rhigh divider of vdd. The sections spread the steep
part of the C-V curve over the tune range, and the mean slope scales with
1/vdd. The plot below gives the capacitance of the outp side at 10 GHz
against vt, from the extracted varactor cell alone. The ticks mark 0.2 V and
vdd - 0.2 V of each corner. The outn side is within 0.1 fF of it. The sweep
is written by the cell_varactor testbench, which signoff/varactor.toml runs
at the fast corner only, so the three corners come from ``signoff sim
signoff/varactor.toml cell_varactor --corner typ,slow,fast``.

.. image:: datasheet/varactor_cv.png

6. Phase noise
--------------

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate. The noise testbench picks the code that oscillates nearest
11.8 GHz. It fits the tank Q and its parallel resistance to an .ac run with
the core off, reads the swing from a transient, and takes the noise factor
from .noise of the pair and the tail at their bias (a quarter of the tail's
density is counted as differential). The FM term is the phase noise that
the noise across the varactors at 1 MHz, referred to vt, makes through
KVCO. It is printed as a figure of its own and is not added
to the Leeson estimate. The figures of the extracted core at 1 MHz offset
are listed in the table below.

.. csv-table::
   :file: datasheet/noise.csv
   :header-rows: 1
   :widths: 50 14 12 12 12

7. Calibration
--------------

7.1 Search
~~~~~~~~~~

The search starts at code 32 with vt held at vdd/2 (park high). At each
step it sets the next bit, waits for the bank to settle and counts div64
over 256 reference cycles. A count at or below the target keeps the bit and
a count above clears it. The counts of the two codes next to the target are
stored, so the nearer one is picked without another window. A seventh
window is needed only when the search ends at code 0. In test mode the
window is 4 reference cycles and the count is shifted left by six. A window
in which div64 never ran is read as a count of 0, so a dead VCO drives the
search up to code 63 rather than repeating an earlier count.

7.2 Frequency error from target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration is run on the real-number model (model/manor_vco.sv) with
the logic in Icarus, for the six targets of the specification at each
corner. The error before calibration is the frequency of code 32 with vt
parked at vdd/2 minus the target. The error after calibration is the
frequency of the landing code, again with vt parked, minus the target. The
fine range is that of the landing code over vt = 0.2 V to vdd - 0.2 V, and
it must contain the target. The table below gives each target at each
corner.

.. csv-table::
   :file: datasheet/calibration.csv
   :header-rows: 1

The same errors are plotted below. Note that the two plots have different
scales.

.. image:: datasheet/calibration.png

The rows of the specification that judge the calibration and the model are
listed in the table below.

.. csv-table::
   :file: datasheet/calibration_rows.csv
   :header-rows: 1
   :widths: 40 13 8 8 8 8 15

7.3 Model
~~~~~~~~~

The model solves w^2 L (C + Cr (f / 10 GHz)^2) = 1 for each side, with L
the inductance_h parameter and Cr the rising_f parameter. The capacitance C
is zero_code_f, less step_i_f for every bit i that is set, plus a cubic in
x = vt - vdd/2 whose coefficients are varactor_1_f_v, varactor_2_f_v2 and
varactor_3_f_v3. The cubic is fitted over 0.2 V to vdd - 0.2 V and held at
its end values outside that range. The term in Cr stands for the apparent
tank capacitance that rises with frequency, which a plain sum of bit weights
misses (doc/failures.rst, note 46). The parameters are fitted at each
corner to transistor runs made by the cal testbench. The bank and Cr come
from codes 0, 1, 2, 4, 8, 16, 31, 32 and 63 at mid-rail, and the varactor
cubic from code 32 at the five tune levels. The start-up delay startup_s
is not fitted. It is the specification's start-up limit of 50 ns rather than
the 11.7 ns that the startup row measured at slow, so the calibration time
is that of the slowest start-up that the specification allows. The
parameters are listed in the table below.

.. csv-table::
   :file: datasheet/model.csv
   :header-rows: 1

The model is held to the transistors at codes 11, 37 and 54, which the fit
never sees (the model agreement row above). Codes 11 and 54 are read at
mid-rail. Code 37 visits 0.2 V, mid-rail -0.25 V, mid-rail, mid-rail
+0.25 V and vdd - 0.2 V, so two of its levels are also new to the fit. It is also compared below with
the tune testbench at every code and at the three vt levels. The table gives
the largest error at each corner, and the plot gives the error at mid-rail
with grey lines at 0.5 %. The held-out codes are circled.

.. csv-table::
   :file: datasheet/model_agreement.csv
   :header-rows: 1

.. image:: datasheet/model_error.png

8. Amplitude control
--------------------

8.1 Operation
~~~~~~~~~~~~~

With amp_en low the tail DAC holds amp = 16, the tail current of the design
before the mode, and every row of the specification is judged in that mode.
The swing then follows the tank's parallel resistance and falls from about
1.05 V at code 63 to about 0.5 V at code 0 at typ. With amp_en high the band
search runs at amp = 16 as before. manor_amp then searches the five bits of
amp from 16, waiting four reference cycles (100 ns) before each decision,
and lands on the lowest code whose swing reads above the target. The new
tail current pulls the carrier, so in normal mode one more count window is
taken at the landing code, and the band code is moved by the rounded
difference from the target in units of the last band step. done rises after
that. A code whose swing cannot reach the target lands on the DAC's top.

The tail DAC is a fixed 100 uA and five binary steps of 18.75 uA in the
ntail line, so amp = 16 gives the former 400 uA and the top code about 1.65
times the tail current. amp_detect holds the lower valley of the two tank
sides through two PMOS source followers AC-coupled to the tank, beside a
replica follower that gives the level without signal. amp_compare compares
their difference with 10 uA from ibias in an rppd resistor, so the target of
1.0 V follows the resistor's corner, and a StrongARM latch clocked by ref
gives above. The detector loads each tank side with about 4.7 fF, which was
taken out of the trim pad of cap_array.

8.2 Swing and phase noise
~~~~~~~~~~~~~~~~~~~~~~~~~

The plot below gives the steady swing against band code in both modes at the
three corners. It comes from the model fitted to the transistor runs of the
cal testbench, with the amplitude search of the logic run at every band
code. The grey lines are the 0.88 to 1.15 V within which the mode must hold
the swing where the DAC's top reaches the target.

.. image:: datasheet/amplitude.png

The ranges of the plot are given in the table below.

.. csv-table::
   :file: datasheet/amplitude.csv
   :header-rows: 1

8.3 Rows of both modes
~~~~~~~~~~~~~~~~~~~~~~

The table below compares the two modes on power, calibration time, landing
code and phase noise at codes 0 and 63, and lists the mode's own rows. The
phase-noise figures are Leeson estimates from the noise testbench's method
at the amp code that the model's search lands on. The power in the mode is
taken at band code 0 with the DAC at its top code, the largest tail current
that the mode can set. The amplitude and trip rows are transistor runs of
the tank with the detector and comparator (the amplitude testbench runs
manor_amp through d_cosim for its first two decisions).

.. csv-table::
   :file: datasheet/amplitude_rows.csv
   :header-rows: 1
   :widths: 40 13 8 8 8 8 15

9. Power
--------

The power testbench holds code 32 with park high, as the logic does before a
search. It starts from a full-amplitude tank and averages the current of the
vdd source, which also feeds ibias, from 30 to 60 ns. The cml_div2 that
loads the carrier has a supply of its own and is not counted. The split by
block comes from the same run. The core current is read at the coil's
centre tap, the buffer's at its tail, and the two CML dividers' at their
clock pairs and bias branches. The converter, the TSPC stages, the bias and
the bank drivers are the remainder. The result at the typical corner is
given in the table below.

.. csv-table::
   :file: datasheet/power.csv
   :header-rows: 1

10. Area
--------

The area of each drawn cell is the bounding box of the GDS that its analog
configuration checked, and equals signoff's area figure for the cell. The
cells are listed in the table below. The coil and the blocks that stay
schematics have no layout, so no area of the whole macro is given.

.. csv-table::
   :file: datasheet/area.csv
   :header-rows: 1

The layouts of the three cells are shown below (``make pictures``).

.. image:: layout/vco_core.png
   :width: 30%

.. image:: layout/varactor.png
   :width: 30%

.. image:: layout/cap_array.png
   :width: 60%

The calibration logic is placed and routed by the stock OpenROAD flow of the
PDK and timed at the slow and fast corners with a 5 % derate. Its rows and
its area are listed in the table below.

.. csv-table::
   :file: datasheet/logic.csv
   :header-rows: 1
