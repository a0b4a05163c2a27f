.. ------------------------------------------------------------------------------
.. failures.rst    Design failures, their causes and fixes
.. ------------------------------------------------------------------------------

MANOR design failures
=====================

Each failure met while the design was built is noted below with its cause
and its fix. Notes 1 to 17 come from the first cut, and the later notes from
the corners and the drawn core.

1. Operating point of the divider chain
---------------------------------------

The power and whole benches stopped at the operating point (gmin and source
stepping failed, every node read NaN) as soon as one tspc_div2 stage was in
the circuit. The cause is the TSPC stage's dynamic nodes, which float while
the clock stands still. A 100 Mohm shunt on every node (``.options
rshunt=1e8``) fixes it at every corner, and 10 Gohm was enough at typical
only. The shunt draws under 15 nA a node.

2. Kit well diode above 45 C
----------------------------

At the fast corner (85 C) every transient that holds a varactor stopped at
its first step on the instance ``dsubw`` of sg13_hv_svaricap. The kit's
well-to-substrate diode has a built-in potential of 0.1 V, which the
temperature update drives negative above about 45 C. The benches raise its
``vj`` to 0.4 V with ``altermod`` before each analysis. Only the
well-to-substrate capacitance on vt moves.

3. Whole-circuit run time
-------------------------

The first whole-circuit run at typical did not finish within signoff's
28 minutes. A 40 ns stretch of it cost 143 s of CPU, about 4.6 ms for each of
35,000 time points, nearly all of it in the 180 PSP devices. Three changes
bring the same stretch to 64 s: the seeded noise current has 25 ps samples in
place of 2 ps (each sample is a breakpoint that restarts the step control),
the run uses ngspice's default reltol of 1e-3 in place of 1e-4, and the step
limit is 4 ps. The run judges decisions against its own carrier, so the
carrier reading up to 0.8 % low does not matter there. en also rises at 1 ns
in place of 10 ns, which ends the second decision 25 ns sooner.

4. One analysis a run with d_cosim
----------------------------------

The whole bench first sized its noise current from a ``.noise`` of the tank,
as the startup bench does, and then ran the transient. The Icarus
co-simulation cannot be restarted ("This VVP simulation has already run"), so
the transient failed. The whole bench now uses a fixed current of 1.7 uA,
which is what the startup bench's ``.noise`` sizing gives at slow, code 0.

5. wrdata of a vector without a time scale
------------------------------------------

``wrdata`` with ``wr_singlescale`` set refuses a vector that has no time
scale, and the error voids the run. The settings are written from a plot of
their own (note 16).

6. Full-amplitude start of the tank
-----------------------------------

A full-amplitude ``.ic`` on the tank voltages let the operating point short
the coil, so the tank started with about 0.4 A in it and a first swing near
7 V. The frequency benches now hold the tank's peak coil current (14 mA at
code 0 to 27 mA at code 63) in a bench current source at the operating point
and release it at t = 0, which puts the tank at full amplitude a quarter
period later.

7. Major carry 42 % above the LSB step
--------------------------------------

The first bank gave a reach of 0.86 at slow. A multi-finger switch has about
1.15 fF less fixed capacitance per node than its bit weight predicts, and
each rhigh end adds 0.85 fF that does not scale. Every switch-node wire-load
estimate was reduced by 2 fF, which brings the carry step within 0.1 % of the
LSB step (small-signal) and the slow reach to 1.10.

8. Swing at the fast top code
-----------------------------

With a 3 mA tail the peak differential swing at fast, code 63, was 1.19 V
against the 1.2 V limit. The tail was reduced to 2.8 mA (140 um), which gives
1.06 V.

9. Varactor gates settling between tune levels
----------------------------------------------

With 10 to 20 kohm gate resistors the varactor gates settled with a time
constant near 4 ns, and the short windows of the tune bench read KVCO about
15 % high. The gate resistors and the tap divider are now 5 kohm, which costs
about 3 % of tank Q and improves the FM term by 2 dB. KVCO still reads up to
8 % high at the top code, which is on the safe side of the kvco_max row.

10. Clock bias of a tailed CML latch
------------------------------------

With the clock gates biased at vdd - 0.1 V, the low clock device of a tailed
latch stayed on (clock low level 0.85 V against a common source near 0.22 V),
and the divider gave 33 mV of output at 12.5 GHz, typical. cml_div2 now uses
tail-less latches whose clock devices are the current sources, AC-coupled
through cap_cmim and biased from a replica fed by ndiv.

11. Mirror ratio with wide fingers
----------------------------------

Tail devices of 10 um fingers mirrored from the bias block's 2.5 um diodes ran
17 % above the ratio of their widths. The carrier path's tails now use 2.5 um
fingers.

12. TSPC stage without an operating point
-----------------------------------------

The TSPC stage's q node floats while its clock is low, and with the clock at
mid-rail the stage is a ring of three inverters, so the divide bench had no
operating point. The stage now has a weak keeper on q, driven from its
output, the divide bench sets an ``.ic`` on each stage's q, and the other
benches use the solver shunt of note 1.

13. Converter preamplifier too slow
-----------------------------------

The first cml2cmos had a resistor-loaded preamplifier with 1.85 kohm loads,
whose output pole sat near 3 GHz, followed by a self-biased inverter. The
divider delivers only 0.08 to 0.11 V a side, and at ss, -40 C the inverter
rested at mid-rail with both devices nearly off (Vtn near 0.6 V against
0.54 V), so its output reached only 0.27 to 0.85 V. The divide bench missed
code 63 at typical and both codes at slow. The converter now has three
inverter-type gain stages whose NMOS and PMOS gates are AC-coupled and biased
apart (the PMOS from a mirror of ndiv), the last one biased from a replica
for a 50 % crossing, and a tapered three-inverter driver. This mends typical
code 63 and slow code 0, at 1.0 mA in place of the planned share of 1.2 mA
for converter and TSPC chain together.

14. First TSPC stage at 6.6 GHz
-------------------------------

The first TSPC stage was limited by the rise of q while the clock is high.
Its q pull-up grew from 3 to 4.5 um, so the stage alone now divides 6.6 GHz
at ss, 85 C from a clean clock. It still fails with a clock duty of 40 or
60 %.

15. Divider chain at slow, code 63, and at ss, 85 C
---------------------------------------------------

At slow, code 63 (12.17 GHz carrier, 6.1 GHz into the converter) gave no
div64 edges, and at ss, 1.08 V, 85 C cml_div2's output swing collapsed to
30 to 50 mV a side at 13.2 GHz. Notes 19 to 21 give the attempts and the
chain that now divides at every corner.

16. Settings vector written with the transient's scale
------------------------------------------------------

In the first CI run the whole bench's post script failed at slow and fast on
a NaN in its settings file. A vector made with ``let`` while the transient's
plot is current takes the transient's time scale, and ``wrdata`` then wrote
thousands of rows past the vector's two values, read from whatever memory lay
there. The typical run passed by chance. The bench now makes the vector in a
plot of its own (``setplot new``), where it is its own scale.

17. Repeated time point in a whole-circuit run
----------------------------------------------

At fast, ngspice wrote two points at one time (455.35 ns) around a
breakpoint, and the decision reader refused the waveform as not increasing
in time. The reader now keeps the later of two points at one time and still
refuses time that falls.

18. Divide bench read the carrier with Gear at 2 ps
---------------------------------------------------

The divide bench ran Gear at 2 ps and read code 63 at slow as 12.17 GHz,
0.4 % below the same run with the frequency benches' integration (12.22 GHz),
so the chain was proven below the carrier that it must carry. The bench now
includes ``benches/integration.inc``. At typ, code 63, trapezoidal at 1.4 ps
and Gear at 0.7 ps read 12.3377 and 12.3382 GHz and the TSPC nodes show no
point-to-point ringing, so the trapezoidal run is kept (76 s of CPU for one
code against 141 s with Gear).

19. First TSPC stage at 6.3 GHz at slow
---------------------------------------

The specified chain needs its first TSPC stage to toggle at up to 6.3 GHz
from the converter's edge at ss, 1.08 V, -40 C. Four attempts were recorded
there, the later three on the stage with a second stage as its load.

1. The first cut at code 63 (6.11 GHz into the converter) gave no div64
   edge.
2. From an ideal 50 % clock with 15 ps edges the stage divides 7 GHz and
   fails at 8 GHz, at -40 C and at 85 C.
3. Behind three inverters driven by an ideal pulse, five tapers were tried.
   None divides above 5.0 GHz and all fail at 6.0 GHz, where the clock on
   the stage reaches only 0.82 to 0.89 V, because the last PMOS cannot lift
   the 14 um of TSPC clock gates to vdd within the 83 ps half period.
4. The stage scaled to 0.6 of its widths divides 6.3 GHz but not 6.6 GHz
   from the ideal clock, no longer clocks the next stage, and fails at 5 GHz
   behind a driver.

A real converter edge is slower than the ideal pulse of attempts 3 and 4, so
no TSPC stage fed from it can toggle at 6.3 GHz at slow. The chain now has a
second CML divide-by-2 ahead of the converter and four TSPC stages, so that
the converter and the first TSPC stage see at most 3.2 GHz.
The change was read by a reviewer who had no part in it (doc/design_review.rst,
section 4).

20. CML divider at ss, 85 C
---------------------------

At ss, 1.08 V, 85 C the first cut's cml_div2 gave 2 mV of output at
12.1 GHz. Its clock devices sat at 0.16 V drain-source, its latch pairs
needed about 0.69 V of gate-source voltage, and the latch gain fell below
one. The first divider now has 487 ohm loads, 10 um pairs and 700 uA a clock
device (about 0.3 V of differential output at ss, 85 C). The same sizing as
the second divider runs free at slow (ratio 3 to 4) and dies at ss, 85 C,
because its latch decays in the longer phases at 6 GHz. The second divider
therefore has 1.07 kohm loads, 8 um pairs and 300 uA a clock device, and
divides 6 GHz from 0.1 V a side at slow and at ss, 85 C. cml_div2 takes the
load length and the device widths as parameters.

21. Hand-run decks without the kit's OSDI models
------------------------------------------------

An ngspice deck run by hand with the kit's corner libraries stopped with
"Unable to find definition of model" on every MOS. The kit's PSP and resistor
models are OSDI and load only through ``osdi`` lines in ``.spiceinit``, so a
deck run outside signoff needs a ``.spiceinit`` with the same lines (as
tools/gmid/tables.py writes).

22. Dummy unit's top-plate jumper
---------------------------------

The bank's dummy unit has both plates on vss, so its TopMetal1 plate is tied
to its Metal5 plate through a TopVia1 beside the MIM. The first jumper, a
1.64 um square over the plate's corner, failed TM1.a at the inner corners.
The jumper is now a band 1.7 um tall across the plate, and the array pitch
went from 5.7 to 5.8 um to keep TM1.b to the next plate.

23. outn bus one column short
-----------------------------

The first cap_array failed LVS with three top plates on no port. The outn bus
took its end from the columns of both sides and stopped at the last outp
column. Each bus now ends at the last column of its own side.

24. outp to outn coupling in the bank
-------------------------------------

With outp and outn columns interleaved, the extraction held 39 fF from outp
to outn, mostly between the TopMetal2 straps, which is 78 fF a side across
the tank and more than the whole wiring budget. The outp units now form one
8 by 8 block and the outn units its mirror image 12 um away, both with the
same common-centroid map, and no capacitor between outp and outn is left in
the extraction.

25. Drain metal beside the tail
-------------------------------

The first vco_core ran Metal2 over every diffusion strip for the whole finger
and extracted 25 fF from each of outp and outn to tail. Metal2 and its vias
now stay inside the band of the strip's own net, which halves it to 13 fF a
side.

26. Mirrored gate bar across the varicap
----------------------------------------

The varactor's outn gate bar ran from the coupling cap across the whole
varicap, because its inner end was mirrored twice, and came within 0.04 um of
a G2 finger (M1.b, M1.e). The bar now ends on the varicap's own gate pin.

27. SalBlock between divider resistors
--------------------------------------

The three tap-divider resistors first sat 0.8 um apart, which left their
SalBlock 0.40 um apart against Sal.b (0.42 um). They are now 1.0 um apart.

28. Varicap text lost in the project's extraction
-------------------------------------------------

The first layout/extract.py kept only the top cell's labels after
flattening, and the kit's LVS deck found no sg13_hv_svaricap, because it
knows a varicap by the text "SVaricap" that its PCell writes on the TEXT
layer. The flattened cell now keeps every text of the device cells.

29. Magic reads the varicaps as MOS
-----------------------------------

Magic extracts each drawn varicap as two sg13_lv_pmos of 0.22 by 0.17 um,
with the gates as diodes. The varactor's own netlist therefore takes its
devices from the kit's KLayout deck and only the wiring capacitance from
Magic. Magic also gives the resistor bodies and the varicaps' uncontacted
implant pads nodes of their own, and their 9.4 fF (of 75.5 fF) sit on no
labelled net and are left out.

30. Bench figures lost between analyses
---------------------------------------

The varactor bench first kept each analysis's result in a vector, and ngspice
could not read it after the next ``ac`` ("RHS invalid"), because a vector
belongs to the plot of its own analysis. Each figure is now kept in a shell
variable (``set name = $&vector``), which outlives the plot.

31. Finger-by-finger extraction of the core
-------------------------------------------

Magic gives vco_core as 104 single-finger transistors, and the noise bench at
typ then took 108 s of CPU against 42 s on the schematic. The core now has
the project's own extraction: the kit's deck finds the fingers,
layout/extract.py joins those on the same nets into one device with ng set,
and Magic's wiring capacitance is added (58 s). With pre_layout=0, as signoff
writes Magic's devices, the core read 74.6 fF a side against 104.9 fF for
signoff's finger-by-finger netlist. A run of the pair alone shows why: 16
single-finger devices give 100.5 fF a side and one 16-finger device 69.5 fF
with pre_layout=0, and 98.3 fF with pre_layout=1. The joined devices keep
pre_layout=1, the model's own estimate of gate fringe and overlap, and the
core reads 100.8 fF a side, 4 % under the finger-by-finger netlist.

32. Tail swing under mismatch
-----------------------------

tune_top at typ with 8 mismatch samples gave 1.214 V of swing at sample 7
against 1.2 V (the other samples 1.089 to 1.146 V). A DC run of the bias and
core over 20 seeds gave the tail current a sigma of 4.6 %, and seed 7 sat
13 % high. The 2.5 um2 and 1.25 um2 mirror devices and the 2.5 um line diode
set nearly all of it. The input mirror is now 10 um by 2 um devices, the PMOS
mirror 1 um long, the ntail line 400 uA into an eight-finger diode, and the
tail 70 fingers of the diode's own 2.5 um by 1 um. The sigma is 1.15 % and
the 8 samples give 1.031 to 1.065 V.

33. Off bank switch above 1.5 V
-------------------------------

The stress bench gave 1.597 V at typ, 1.704 V at fast and 1.479 V at slow,
each the gate-source voltage of an off switch at code 63, whose gate sat at
vss while its drain and source rode about 0.4 V above vdd. The off gate now
rests on a rail at 0.3 vdd, which brings the largest peak to 1.211 V (typ),
1.123 V (slow) and 1.331 V (fast), the last an on switch at code 0.

34. Gate rail from a diode
--------------------------

The first off-gate rail was a diode-connected NMOS fed through 100 kohm,
0.45 V at every corner. The gate inverter's pull-down then had vdd - 0.45 V
of drive with its body 0.45 V below its source, and at slow it pulled bit 4's
gate down so slowly that the carrier was still 5.9 % low 25 ns after a change
from code 32 to 48. The rail is now a 0.3 vdd rhigh divider with a 2 pF
cap_cmim, and the pull-downs of bits 4 and 5 are 2 and 4 um wide.

35. Switch turned on stalls the oscillation at slow
---------------------------------------------------

At slow, after a change from code 32 to 16, bit 5's switch had its gate at
vdd but its drain and source still at vdd, so it conducted only as they
discharged through the 57 kohm rhigh. For about 20 ns it sat half on, its
resistance took the tank's Q, and the swing fell from 0.8 V to 12 mV before it
grew again. The carrier came within 100 ppm of its final value 175 ns after
the change, and 108 ns after a change from 32 to 48, against the logic's
50 ns wait. Each rhigh now has an NMOS beside it that is on with its switch,
so a switch turned on pulls its own drain and source down, and the rhigh is
20 kohm. At slow the carrier is within 100 ppm 50 ns after 32 to 16 and 78 ns
after 32 to 48, and the logic waits four reference cycles (100 ns) before a
window opens.

36. Coupling between the bank's bit nodes
-----------------------------------------

With the extracted bank the coarse steps were no longer binary. At typ, codes
31 to 63, the LSB steps ran from 43 to 80 MHz, the step into code 48 was
134 MHz and into code 40 28 MHz, and the fine reach fell to 0.46 to 0.81
steps. The extraction held 27.6 fF from xp4 to xp5, 15.3 fF from xp3 to xp4
and 2.5 to 6.4 fF between most other pairs, mostly from Metal3 tracks under
other bits' plates. An on switch holds its node at vss and an off switch
leaves it floating, so each coupling loads an off node only while its
neighbour bit is on, and the weight of a bit depends on the others. The
units of each bit are now gathered into columns with a Metal5 vss line on
each side, joined by Metal5 necks along the plate edges, and each group
leaves by one Metal4 exit. Four placements of the small bits were tried. The
last leaves at most 0.16 fF between two bits, and the loads to vss and to
outp a unit within 7 % of each other across the bits. outp to vss rose from
15.9 to 21.0 fF, and the pitch from 5.8 to 7.6 um.

37. Side exit on a neck
-----------------------

The first build of the column bank failed M5.c1 at the exit of bit 1, whose
two units sit in adjacent rows. The exit sat at the middle of the group, in
the row gap, where only the 0.5 um necks are left of the bottom plate. Side
exits now leave from the centre of a unit.

38. Varactor riser after the coupling caps were turned
------------------------------------------------------

Each coupling cap now has its top plate on the gate and its bottom plate on
the tank, which moves its 2.6 fF to the substrate off the gate. The gate
reaches the TopMetal1 plate through a stack beside the cap. A 1.7 um stack on
every level gave the gate 2.7 fF to vss, so the stack is 0.7 um up to Metal5,
which failed TV1.d until the TopMetal1 tab was carried 0.3 um past the via.
The gate keeps 2.2 fF to vss, 1.6 fF to vt and 1.9 fF to the opposite gate,
mostly in the varicap's own finger metal. With the varicaps at 0.6 um the
extracted slope is 36.45, 32.93 and 29.89 fF/V a side at slow, typ and fast,
against 39.63, 35.99 and 32.87 on the schematic.

39. Bank bits off the centre of their block
-------------------------------------------

The column bank of note 36 put bit 5's centroid at column 1.5, bit 4's at
4.5, bit 3's at 6 and the small bits' at 7 of their block, so a linear
gradient across a block changed the ratios between bits. The bank is now
point-symmetric about each block's centre: bit 5 in columns 0, 1, 6 and 7,
bit 4 in columns 2 and 5, and in columns 3 and 4 (from the bottom) 3, 2, 2,
1, 0, 3, 3, 3 and its point image, with the dummy opposite bit 0. The small
bits' pieces are joined by links in the inner columns. Five attempts were
run, with these results (loads a unit on the xp side).

1. A vss line across the inner column between groups of different bits
   raised bit 0 from 0.72 to 1.41 fF to vss, because a lone unit carries two
   shielded edges and a unit in a full column a quarter of one. The groups
   now meet across the plain row gap, which couples two facing plates by
   0.13 fF.
2. Links under the plates of the inner columns spread the loads to vss by
   45 % and coupled xp1 to xp2 by 0.49 fF.
3. Both long links climbing the gap at one height coupled xp2 to xp3 by
   0.53 fF. Each end now has its own height.
4. Bit 1's link on Metal2 raised its load from 0.85 to 0.99 fF. Dropped.
5. Bit 1 on Metal4, bit 2 on Metal3 and bit 3's climb on Metal2: loads to
   vss 0.86, 0.85, 0.94, 0.96, 0.82 and 0.83 fF (18 % spread), to outp 0.26
   to 0.29 fF, and at most 0.44 fF between two bits.

The pins of bits 0 to 3 now lie inside the array, so bank_switch's wire-load
estimates of those bits hold about 1.5 fF more for the run out of it.

40. Link pad constant shared with the core
------------------------------------------

The first build of the point-symmetric bank also changed vco_core.gds. The
bank's via pad size was named PAD, which layout/draw.py already used for the
core's gate contact pads, and the later value replaced the core's. A byte
comparison of the core's GDS showed it. The bank's constant is LINK_PAD.

41. Fault patch after the map's own checks
------------------------------------------

The bank map checks its own point symmetry and links, so a planted fault
that moved a unit before those checks stopped the build, which signoff takes
as no catch. The fault hands its unit to bit 4 after the checks, where lvs
finds 17 units in bit 4 and 31 in bit 5.

42. Carry steps of the extracted bank
-------------------------------------

With the bank's wiring extracted, bank_switch's wire-load estimates were cut
to its own side (0.5 fF a unit), which left every switch node with about 2 fF
that does not scale with its bit. At slow the steps into codes 4, 8, 16 and
32 came out 18 to 38 % above their neighbours and the fine reach fell to
0.83 steps. cap_cmim balance loads of 2, 6, 14, 30 and 62 fF on bits 1 to 5
brought the reach to 1.12. The point-symmetric bank then put the pins of
bits 0 to 3 inside the array, and their estimates gained 1.5 fF for the run
out of it, which put the steps into 16 and 48 35 % high and the reach at
0.89. Bits 4 and 5 now carry 37 and 74 fF, the trim pad went from 122 to
25 fF a side to keep the band centred, and the reach at slow is 1.108 with
the carry steps 9 to 10 % high.

43. Circuit fault in a drawn cell
---------------------------------

The planted fault that tied each pair device's gate to its own drain
patched spice/vco_core.spice. Once the core was drawn, the benches simulate
its extraction, signoff refused the run because the extraction no longer
matched the patched schematic, and a run with no value is no catch. The
fault now sits in the bias block, which stays a schematic: the tail line's
clamp is driven from en instead of its complement, which holds ntail at vss
while the VCO is enabled, and the startup row reads 56.9 ns against 50 ns.

44. CI time with the drawn core
-------------------------------

The first CI run with the extracted core took 2157 s. signoff starts the runs
in the order of the locked rows, so the three whole-circuit runs (about
15 min each) began only after the six tune halves (14 min), the tune_top and
steps samples, noise, startup and power, 18.8 min into the run. Whole-circuit
runs with Gear (1419 s at typ) or a 5 ps step limit (830 s) were no faster
than the present 4 ps trapezoidal run (806 s). The steps bench now runs the
code either side of each major carry (6 codes in place of 12), which halves
its 8 samples, and the tune bench prints the carry excess at every corner
in its place.

45. CI time, second and third attempts
--------------------------------------

The CI run of the commit with the 6-code steps bench took 2251 s, still over
the 30 min that CI must keep. Two costs were cut without easing a figure,
each first tried on single runs copied from a run folder.

Frequency benches: a tune half took 830 s at typ at 1.4 ps and reltol 1e-4. On
code 63 at ff, 1.08 V and 85 C, a step of 2.8 ps saved only 30 %, because each
step then cost more, and it read 0.34 % low. At 2 ps and reltol 1e-3 a tune
half takes 524 s. The trapezoidal rule's warping, f_read = atan(pi f h) / (pi
h), is now mapped back in manor.frequency.trapezoidal_frequency, with the step
taken from the run's own time points. On that code the mapped readings at 1.0,
1.4 and 2 ps agree within 0.003 % with a 0.35 ps run, so the figures moved up
by the old bias: band_low and band_high at typ by 0.05 and 0.09 %.

Whole circuit: the trrandom noise source ran to the end of the run, and each
of its 25 ps breakpoints cut the step, so the typ run took 222 000 time
points where the 4 ps limit alone gives about 150 000. Step limits of 5 and
6 ps gained nothing once the noise stopped: the truncation-error control held
the step near 4.2 ps and each step cost more. The noise is now a seeded PWL
burst over the first 40 ns, over twice the slowest start-up, and the typ run
takes 159 000 points and 606 s
(985 s in the first CI run). The start-up from noise stays judged by the
startup bench.

The CI run of both changes on a clean clone took 1477 s; the whole-circuit
runs started 11.5 min into the spec check in place of 18.8 min.

46. Bit weights alone miss the tank by 1 %
------------------------------------------

The first model summed a fixed capacitance, six bit weights and the varactor
and solved 1/(2 pi sqrt(L C)). Fitted by least squares to codes 0, 1, 2, 4,
8, 16, 32 and 63 of the CI tune tables at mid-rail, it missed the other
codes by up to 1.0 % at typ and 1.1 % at slow (code 31), and the held-out
codes by about 0.5 %, the whole of the agreement limit. The apparent
capacitance step per LSB falls from 8.6 fF at code 0 to 7.6 fF at code 63,
so the bank does not add like fixed capacitors. The coil's series loss
explains only 0.03 % of it. A term Cr (f / 10 GHz)^2 added to the tank
capacitance, one more parameter, brings every code within 0.05 % at typ,
0.20 % at slow and 0.08 % at fast with fit codes 0, 1, 2, 4, 8, 16, 31, 32
and 63. The term stands for capacitance that grows with the swing, which
grows with frequency. Its cause was not isolated further. The cal bench
fits it at each corner.

47. Icarus and the model's parameter file
-----------------------------------------

Icarus 13 reads a string with %s only into a vector, not into a string
variable, and a case statement on a string compared every label as a
120-bit vector against an empty value, so the reader looped on errors.
The reader now scans into a vector and compares names in an if chain.
Icarus also refuses unpacked array parameters, so the cal testbench holds
its target words in an initialised array variable. The first reader
accepted a file with 14 known lines, so a name given twice could hide a
missing one, which then read as 0. It now fails a repeated, unknown or
missing name, and tests/test_model.py runs each case in Icarus.

48. div64 domain unknown after a reset from power-up
----------------------------------------------------

The reset test holds en low from time zero, with target and test unknown
and div64 stopped, then releases en. band went unknown one bit per
decision from 7.6 us on (unknown_outputs = 5). div_sync was cleared on the
falling edge of en or on a div64 edge, and neither comes when en starts low
and the VCO is off, so count and the captured value stayed unknown. Silicon
clears on the level, so the miss was the RTL's. div_sync is now cleared by
the reference domain's reset, which falls at the first reference edge with
en low and at once when en falls, and the div64 domain still leaves reset on
its own clock. The reset test reads 0 unknown outputs and the logic bench 0
failures.

49. Density rules on the routed logic alone
-------------------------------------------

The kit's KLayout deck, run by the stock flow's drc step on the routed
logic, gives 15 items without metal fill and 11 with USE_FILL = 1. Each is
a global density rule (Activ, GatPoly, Metal1 to Metal5) or a coverage rule
over an 800 by 800 um chip window, flagged on the whole 246 um block. They
are judged on the filled chip, which this block does not make up. The flow
bench prints them as chip_density_rules and leaves them out of violations.
Every other rule of the deck, the router's DRC and the antenna check give 0.

50. Choice of the circuit fault that moves the model
----------------------------------------------------

A unit of bit 4 left out of the array was the first candidate. It makes
code 16 equal to code 15, a repeated step and no gap, so the search still
lands within one code of the best, and the fit takes the smaller step at
code 16 and agrees with the held-out codes. It would be caught by LVS only,
as the layout fault already is. The fault chosen crosses band3 and band4 in
the port list of bank_switch. The fitted steps of bits 3 and 4 trade
places, the bank no longer rises with the code, and at typ the search lands
12 codes from the best (9.9 and 11.4 GHz), with two targets outside the
landing code's fine range. The model still agrees with the transistors,
since the fit follows the crossed weights.

51. Varactor C-V sweep and the corners of its configuration
-----------------------------------------------------------

The C-V sweep added to the cell_varactor bench writes varactor_cv.dat in
each run folder, but signoff/varactor.toml judges its one row at fast only,
so a signoff run leaves the fast sweep alone. make datasheet runs the three
corners with signoff sim (about 2 s of CPU). In the sweep's ngspice loop a
vector made by let in an earlier analysis's plot was lost at the second
pass, so the sweep runs ahead of every other analysis and appends each
point to the file. The figures that the bench prints did not change.

52. CI time with the cal, logic and flow benches
------------------------------------------------

The first clean-clone CI run with the cal, logic and flow benches took
1987 s, over the 30 min that CI must keep. Its spec check took 1447 s and
its fault runs 475 s, of which the band_lines_crossed fault took two rounds
of about 3.9 min, since its cal bench ran 3.7 min a corner. The first cal
bench ran one transient for each of 17 codes. It now runs three decks a
corner: code 32 across the five tune levels, the eight fit codes and the
three held-out codes at mid-rail in one run each with five windows
averaged, and code 37 at mid-rail and 0.25 V either side. A corner takes
about 1.8 min. The figures of the new bench are those of the CI run that
the README names. The flow bench runs OpenROAD on one
thread in place of four, so that it no longer takes cores from the
whole-circuit runs it overlaps; it takes about 2.5 min alone. The next
clean-clone CI run took 1671 s: 1372 s of spec check, in which the cal
bench used 5.2 min of ngspice CPU over three corners and the flow bench
3.6 min, and 221 s of fault runs.

The run after it, of the same benches, took 1794 s, 6 s under the limit:
its ngspice runs took 150.7 min of CPU in place of 140.0 and its spec check
1493 s, so the same work on this machine varies by about 8 %. make check ran
the four configurations one after another. It now runs them side by side,
so the three analog configurations (48 s of items) run while
signoff/manor.toml runs rather than after it.
The CI run of that change took 1795 s, with 152.6 min of ngspice CPU and a
spec check of 1549 s, so the slower machine ate the minute gained. The
margin stays thin. The spec check's length is set by the locked order of
the rows: about 100 min of CPU of the benches ahead of the whole-circuit
rows (tune, tune_top, steps, noise, startup and power) fill the 8 cores for
12 to 13 min before the three whole-circuit runs of 12 to 14 min start. A
cut of either part is the next step if a CI run goes over the limit.


53. CI time before the amplitude mode
-------------------------------------

The clean-clone CI runs of the whole specification took 1625 to 1795 s on
8 cores with about 153 min of ngspice CPU, of which the tune bench took
63.5 min over three corners. The amplitude mode adds its own benches, so
the frequency benches were cut first. Their step of 2 ps was set when the
trapezoidal warping was not yet mapped out (note 45). With the mapping, a
4 ps step reads codes 62 and 63 at ff, 1.08 V, 85 C (12.16 GHz) 0.015 %
below a 1 ps run, against 0.003 % at 2 ps, with KVCO, fine range and swing
within 0.1 %. At typ, over codes 0 to 63, it moves the mid-rail frequencies
by at most 0.018 %, KVCO by 0.6 % and the fine range by 0.44 % against
2 ps, and it takes about 45 % less run time. benches/integration.inc now
sets 4 ps.

54. Swing runs from an included control block
---------------------------------------------

The first swing runs looped over (band, amp) points in a control block of an
included file whose first line was ``.control``. ngspice read the list of
points but ran none of the loop's passes, so the deck ended with no
transient. The same block with a comment line first ran. The cal bench now
writes the alter, tran and wrdata lines of every point into its generated
deck, which also lets each point start from a kick of its own.

55. Swing windows of 0.2 ns
---------------------------

The first cal bench with swing runs read five windows of 0.2 ns after 3 ns
of settling. Code 0 runs at 9.0 GHz, so a window held one rising crossing
and the frequency reader stopped the bench. The windows are 0.3 ns, at
least two periods at code 0, and a swing run takes 4.5 ns.

56. Forms of the swing model
----------------------------

Runs at codes 0, 32 and 63 with amp = 0, 8, 16, 24 and 31 at typ gave the
shapes that the model must follow. The swing rises with the tail current
by less than in proportion at code 63 (0.64 V at amp 0 to 1.35 V at amp
31), and at code 0 it bends down to the start-up limit (0.35 V at amp 8,
no oscillation at amp 0). Three forms were tried before the one kept.
A tank conductance with one weight a band bit, like the frequency model's
capacitance, matched the bit codes but missed code 31 by 4.9 % and code 11
by 3.4 %, because codes 31 and 32 switch nearly the same units and still
differ by 2.3 % in swing. A linear fit of the conductance to
I / (V + sqrt(I) / gamma) drove gamma to the end of its range and gave a
negative triode term, 22 % off at code 63 and amp 31. A conductance from
the coil's loss (1/f^2) and the units' loss (f^2) with a voltage limit
V / sqrt(1 + (V / VL)^2) gave 1.3 % rms but 3.3 % at code 63, because the
limit bends too early. The form kept adds the pair's triode loss as
lambda V^2 to the tank's conductance, V (G + lambda V^2) =
I sqrt(1 - G / gm), which gave 1.0 % rms and at most 2.2 % on the same
runs.

57. Frequency moves with the amplitude code
-------------------------------------------

The same runs showed the carrier moving with the tail current: code 63
falls from 12.22 GHz at amp 0 to 11.91 GHz at amp 31 (2.6 %), code 32
rises from 10.30 to 10.37 GHz up to amp 16 and falls back to 10.30 GHz at
amp 31, and code 0 rises by 0.5 % from amp 8 to amp 24. The fitted model
at amp = 16 alone would have placed the fine range of a code calibrated at
amp 31 up to 1.7 steps too high. The model now adds a capacitance
quadratic in the swing, with its own coefficients for the units switched
on and off, fitted from the swing runs' frequencies against amp = 16. It
agrees with the three held-out points within 0.09 % at every corner.

58. Fine range in amplitude mode at fast
----------------------------------------

The band search runs at amp = 16 and the amplitude search moves the tail
afterwards, so the landing code's frequency moves by the swing's
capacitance. At fast the model moves code 26 by -0.9 % from amp 16 to
amp 31, and 10.36 GHz lies 37 MHz above the fine range of code 26 at
amp 31, and 10.6 GHz 20 MHz above that of code 32 at amp 29
(amp_contain_misses = 2). Typ and slow keep every target inside, by at
least 4 MHz. With the landing taken as the model's nearest code, a band
search at the top code or at the amplitude that code 32 asks for moves the
miss to the top targets (11.8 GHz 57 MHz outside at typ, 93 MHz at slow).
A band decision taken at the landing amplitude code
needs one more count window, 6.6 us, which puts a calibration that ends at
code 0 over the 50 us of the specification. The row stands unmet.

59. Phase-noise gain of the amplitude mode at code 0
----------------------------------------------------

At code 0 the DAC's top (amp 31) raises the tail current by 1.43 times and
the swing from 0.51 to 0.76 V at typ, so the signal power rises by 3.4 dB.
The noise factor of the pair and tail rises with the current as well, from
3.6 to 4.2 at typ, and the Leeson estimate gains 2.7 dB at typ, 3.1 dB at
slow and 2.4 dB at fast, against the 3 dB of the amp_phase_noise_gain row.
The row stands unmet at typ and fast until the DAC's top gives more
current.

60. Recount of the landing code in amplitude mode
-------------------------------------------------

The fine-range misses of note 58 came from the band search deciding at
amp = 16 while the code is used at the amplitude code that the search
lands on afterwards. In normal mode with amp_en high, the logic now counts
one more window at the landing code after amp_done, at the final
amplitude code, and moves the code by round((target - count) / step). The
step is the count difference of the band search's last two windows, which
always lie on neighbouring codes. The code moves one code a reference
cycle, stays on a tie and stops at codes 0 and 63. A step of 0 (div64
stopped) leaves the code where it is. Because the recount can still move
the code down, a target below code 1 no longer gets a seventh window at
code 0, and a calibration in the mode takes six band windows, the
amplitude search and the recount, at most 46.9 us against 50 us. The same rule is
in manor.calibration, which the cal bench applies to every landing.

At fast the recount moved the landings of 10.36 GHz from code 26 to 29 and
of 10.6 GHz from 32 to 34, and amp_contain_misses fell from 2 to 0. It is 0
at typ and slow as well. amp_code_error is 1 at slow and fast, because the
step and the recount are read from whole counts (3 to 7 a code), so the
rounding can fall one code from the nearest at the final amplitude code.
61. First divider at half its current
-------------------------------------

The first try at the carrier path's power cut scaled the first divider to
350 uA a clock device (7 um clock devices, 5 um pairs, 0.97 kohm loads and
48 fF coupling caps), which keeps the density and the 0.33 V swing of the
larger divider. At ss, 85 C, 1.08 V, code 63, its output fell to 55 mV
(peak differential) and it dropped carrier edges (ratio 1.96). The loads
that do not scale with the divider, the 5 fF wire estimate on each latch
node and the second divider's 19 fF input on its outputs, raised the time
constant of the latch nodes by about 10 to 15 % (hand estimate). The first divider now runs at
400 uA a clock device, and the second divider's input is 10 fF (note 64).

62. First divider with lower loads
----------------------------------

The same 350 uA divider with 0.75 kohm loads in place of 0.97 kohm, which
speeds its latch nodes, did worse: 35 mV of output and a ratio of 1.91 at
ss, 85 C, code 63. The swing fell to 0.26 V, and with it the gain of the
latches. Every sizing since keeps the swing at 0.33 V.

63. Buffer output pole at 4.5 mA
--------------------------------

A buffer of 4.5 mA with 133 ohm loads kept 0.6 V of full swing and met
divide and divide_slow_hot at slow, with 0.513 and 0.497 V at code 63, and
the carrier path drew 3.76 mW less at typ. Its output pole at balance fell
from 17.0 to 15.1 GHz at typ (AC run of the buffer with both dividers as
load), and the next divider's input is meant to see the same pole.
The buffer now runs at 5.0 mA with 120 ohm loads. With the first divider's
input down from 35.5 to 20 fF, the buffer bench (AC, both divider inputs as
load) reads its pole at 16.97, 14.98 and 19.61 GHz at typ, slow and fast,
against 16.92, 14.95 and 19.56 GHz for the 6 mA buffer on commit 75ade57.
The rows buffer_pole_typ, buffer_pole_slow and buffer_pole_fast hold each
corner to the earlier figure.

64. Second divider at 150 uA
----------------------------

A second divider of 150 uA a clock device (3 um clock devices, 2.1 kohm
loads) divided at every corner and at ss, 85 C, but gave only 0.16 to
0.19 V (peak differential) into the converter there at code 63, and at
120 uA it stopped (10 mV of output). It therefore had 20 % of current
between it and failure. The second divider runs at 200 uA a clock device
(4 um clock devices, 1.59 kohm loads, 24 fF coupling caps), which gives
0.25 V into the converter at ss, 85 C, code 63.

65. Smaller replica in the next divider's stand-in
--------------------------------------------------

The clock-bias replica of cml_div2 was halved to 50 uA with a 1 um diode.
The benches' stand-in for the next divider then idled at 695 uA a clock
device in place of 650 uA at typ, because the narrower diode sits at a
slightly different threshold, so the load that stands for a circuit outside
MANOR had changed. The replica's size is now the parameter nmirror, which
the stand-in sets to 2 (the 2 um diode at 100 uA) and MANOR's own dividers
leave at 1.

66. Tail DAC step of 1.5 reference fingers
------------------------------------------

The re-divided tail DAC (a fixed 100 uA and steps of 18.75 uA) first used
one 3.75 um by 1 um finger a step, 1.5 times the reference diode's 2.5 um
finger. At amp = 16 it gave 3.304 mA of tail current at typ against the
former 3.359 mA, 1.6 % low, because the wider finger carries less current
per um than the reference finger (DC runs of bias and core). A step is now
one finger of 3.85 um, which gives 3.362 mA at typ, 2.984 mA at slow and
3.640 mA at fast, each within 0.2 % of the former DAC at amp = 16.

67. Amplitude threshold over the corners
----------------------------------------

The trip bench found the detector and comparator tripping at 1.039 V at
slow against the 1.090 V that the threshold resistor's corner calls for
(4.67 % low), and above 0.979 V at fast against 0.910 V (more than 7.6 %
high, the top of a ramp of +/-10 %). The amplitude bench at slow, code 63,
read a swing of 1.0285 V as above a target of 1.0894 V, one decision error.
The threshold current is not constant over the corners although ibias is
ideal. The ndet line current read 23.18, 24.57 and 25.61 uA at slow, typ
and fast (DC runs), and most of that comes from XN1 of bias, whose drain
sits on pref at 0.36 V at slow and 0.68 V at fast while its diode XN0 sits
at 0.60 and 0.55 V. A cascode on XN1 has no room at slow, where pref sits
at 0.36 V. XN0 and XN1 at 8 um length (four times the area at the same
density) still left the ndet current 4.2 % low at slow and 3.0 % high at
fast (DC runs), and they would move the tail current at every corner too.
The threshold current needs a branch of its own whose mirror drains sit at
their diodes' voltages. It is not designed yet, so trip_corner_error stays
unmet at slow and fast, and amplitude at slow.

68. Amplitude threshold mismatch
--------------------------------

Over 8 mismatch samples at typ the trip read 0.48 to 2.507 % from its
expected swing (sigma of the trip 1.8 %), three samples over the 2 % of
trip_error. DC runs over 16 seeds gave a threshold sigma of 2.0 %, so the
threshold current dominates. Its mirror devices XN9 and XNT of the ndet
line (2 um by 2 um fingers) run near weak inversion. Fingers of 2 um by 6 um
with a 50 uA ndet line cut the threshold sigma to 1.17 % over the same seeds,
of which about 0.9 % is left in the XN0 to XN1 and XP0 to XP4 mirrors. The
longer fingers also moved the threshold at fast by 2.7 % against typ,
because XNT then sits near the edge of saturation with 0.35 V on its drain,
so they were not taken. The fix of note 67 and larger XN1 and XP4 devices
are needed together.

69. Stress at the DAC's top code
--------------------------------

The stress bench at fast with amp = 31 read 1.5325 V across the pair at
code 63 (1.49 V of swing), over the 1.5 V of the lv devices. The search does
not reach amp = 31 at code 63, because it steps up only from a code that
read below the target and amp = 24 already gives 1.28 V there. The row
device_stress_amp runs the stress bench at amp = 24, the highest code that
one step up from the middle code reaches, and reads 1.3483 V.

70. Swing read from samples at 4 ps
-----------------------------------

With the frequency benches at a 4 ps step the test of a lossless LC ring in
the tune windows read its 1 V amplitude 0.27 to 0.36 % low, outside its
0.2 % bound, because the swing was taken from the largest and smallest
samples and a 10 GHz peak falls up to half a step off the grid (0.8 % at
12 GHz). Each extreme is now read from the parabola through the extreme
sample and its two neighbours, which gives a 12 GHz cosine at 4 ps within
0.02 %. The swing readings of the tune, noise, cal and divide
benches rise by at most that sampling loss.

71. Swing model at fast with the wider tail DAC
-----------------------------------------------

With the tail DAC re-divided (note 66) the tail's output fell 10 % short of
a binary DAC over the codes at typ (a step of 158 uA from code 0 to 1
against 142 uA from code 30 to 31, from the cal bench's DC runs), and the fit of a
fixed part and five bit weights stopped the cal bench (4.3 % off, against
its 2 % check). The model's tail current now adds a term in the square of
the code, which leaves 0.27 % at worst. The swing model then missed code 11
at amp 24 at fast by 6.6 % (model 0.884 V against 0.829 V), over the 5 % of
swing_model_agreement, because the fit's points at amp 31 stretch the form
V (G + lambda V^2) = I sqrt(1 - G / gm) over 1.65 times the middle current.
Two more fit points (code 16 at amp 24, code 31 at amp 8) cut it to 6.2 %,
and the other corners stay within 5 %. The row stands unmet at fast.

72. Phase-noise gain at code 0 at fast
--------------------------------------

The model's target now follows the threshold, 1.0 V times the rppd sheet
against typ (note 67), which is 0.910 V at fast (234 ohm/sq at 85 C).
Code 0 reaches it at amp 30 (0.910 V on transistors) or, with the model's
first fit, at amp 29 (0.889 V), and the Leeson estimate gains 3.06 or
2.91 dB over amp_en low (0.579 V), because the noise factor of pair and
tail rises from 3.77 to 4.65 with the current. With the first DAC (1.43
times at the top) the gain was 2.4 dB at fast. A higher target would lift
the gain at fast, but at slow the threshold sits 9 % above typ and one DAC
step above it reaches the 1.15 V ceiling of amp_swing, so the target stays
at 1.0 V and the gain at fast has no margin.

73. Tail currents lost in the cal bench's log
---------------------------------------------

The cal bench at slow, -40 C stopped with no tail current for code 26. The
DC run of that code had printed "tail_current 26 0." and then ngspice's
note on gmin stepping, which ngspice writes to stderr, before the rest of
the number, because both streams went to one log file. ngspice's stderr now
goes to a file of its own, and the bench reads both for simulator errors.

74. Second divider at ss, 85 C with the bcs resistors
-----------------------------------------------------

A crossing run gave no div64 edges at ss, 1.08 V, 85 C with the bcs
passives, at codes 0 and 63 (carrier 9.43 and 12.33 GHz). A probe run of
that deck at code 0 found the first divider's output at 0.21 V (peak
differential) and the second divider's at 1 mV, both of its latches settled
at balance, so the converter and the TSPC stages had no input. The second
divider's 12 um rppd loads come to about 1.40 kohm on the bcs sheet
(234 ohm/sq) against 1.72 kohm on the wcs sheet, where the same crossing
divides, and its latch gain fell with them. With 14 um loads the probe runs
gave 0.26 and 0.18 V out of the second divider at codes 0 and 63, and with
15.5 um 0.29 and 0.19 V. The loads are now 14 um, which leaves the clock
current and so the power as they were.

75. Trim pad of an older drawing in a crossing run
--------------------------------------------------

The same crossing run read the top code at fast_wcs as 11.787 GHz in the
tune bench and 11.792 GHz in the divide bench, under 11.8 GHz, and every
frequency of every crossing about 0.25 % below the run of
doc/crossings.rst. The extracted cap_array in its run folders holds trim
pads of 4.05 um, the size before amp_detect was added, while
spice/cap_array.spice holds 3.65 um, so the run extracted a GDS drawn before
the schematic changed. The 0.25 % is the detector's own shift (0.244 % at
code 32, typ) without the pad's cut that offsets it. With the layout redrawn
the two figures read 11.832 and 11.837 GHz, and the trim pad was left as it
is. tools/crossings.sh now stops when build/layout is older than its
sources.

76. Buffer bench after the tail DAC
-----------------------------------

The buffer bench still instanced bias with its ports from before the tail
DAC and the ndet line, so ngspice stopped on too few parameters and the
three buffer_pole rows had no value. It now ties the DAC to code 16 and
leaves ndet unloaded, and reads 16.97, 14.98 and 19.61 GHz at typ, slow and
fast, the figures of note 63.

77. Threshold mirror of 12 um length
------------------------------------

The first threshold line of its own mirrored XN0 (2 um fingers) into a
single 6 um by 12 um device. At typ it gave 1.215 times the 10 uA meant,
and against typ it read 6 % high at slow and 4 % low at fast (DC runs),
because the long device's threshold voltage moves over the corners unlike
that of XN0. XNA is now ten copies of XN0 in series.

78. Stacked threshold mirror alone
----------------------------------

With XNA as ten copies of XN0 in series and equal devices on both sides of
the PMOS and sink mirrors, the threshold current still read 3.1 % below
typ at slow and 2.6 % above at fast (DC runs). The stack alone reads 1.8 %
low at slow and 1.7 % high at fast against XN0 at the drain voltages it
sees there. The trip bench at fast then read no trip up to 0.936 V against
the 0.910 V expected. The sink XNT is now half a single 13 um long device
and half a two-device stack, both on a stacked diode. The single half
reverses the stack's drift, and the threshold current lies within 0.7 % of
typ at slow and 0.1 % at fast.

79. Detector offset at the trip
-------------------------------

With an ideal 10 uA sink in place of XNT, the trip bench read 3.5 %, 4.5 %
and 4.3 % above the expected swing at typ, slow and fast (each within
0.5 %), so the detector trips about 4 % high at every corner and 1 % higher
at slow than at typ. XRT was shortened from 168 um to 154 um, which still
left the trip 1.5 % high at typ and 3.5 % high at slow, and then to 147 um,
which gave 2.5 % low at typ. Near these lengths the trip moves by about 0.9
times the threshold. XRT is now 150 um, and the trip bench reads 1.51 %
low at typ, 1.44 % high at slow and 1.61 % low at fast.

80. Divider inputs as capacitors in the amplitude bench
-------------------------------------------------------

To cut its run time, the amplitude bench was run at typ with both dividers
replaced by 55.5 fF on each buffer output, the inputs that cml_buffer
states for them. The run took 178 CPU-s in place of 236 at code 0 and 284
in place of 387 at code 63, and the tank's frequency moved by at most
0.013 %. The swing, read over the 2 ns before each decision and over the
last 4 ns, read 0.11 to 0.23 % lower at both codes, over the 0.1 % allowed.
The bench keeps the dividers on transistors.

81. Trip mismatch with the threshold line
-----------------------------------------

With the threshold line of notes 77 to 79, the trip over the 8 mismatch
samples at typ read 0.975 to 1.015 V (sigma 1.4 %), and sample 4 lay
2.507 % from the target against the 2 % of trip_error. DC runs over 16
seeds give the threshold current a sigma of 0.75 %, of which XN0 alone
accounts for about 0.53 % (3.9 mV um over its 20 um2 at gm/ID near 6, from
the kit's mismatch parameters). The rest of the trip's spread therefore
lies in the detector's followers and replica and in the comparator, which
were not resized. The row stays unmet.

82. TopMetal2 notch at the smaller trim pad
-------------------------------------------

The first CI run with the trim pad at 3.65 um failed DRC of cap_array
(TM2.a, 2.0 um minimum width, four places). The TopMetal2 bus over the pad
started at the pad's plate, which now starts 0.115 um inside the first
column's 2 um strap, and the corner of the two left a notch 0.1 um high.
The bus now starts at whichever of the two lies further out.

83. CI time and CPU with the amplitude mode
-------------------------------------------

The clean-clone CI run of commit 646e64e took about 40 min for the spec
check of signoff/manor.toml alone, over the 30 min that CI must keep, and
its ngspice runs took 252 min of CPU, over the 200 CPU-minutes of the whole
CI. The run was stopped in its fault runs. Against the run of 2026-12-24
the whole-circuit bench rose from 38.2 to 65.1 min (22.1 min at its longest
corner) and the startup bench from 12.0 to 23.3 min, and the amplitude
(36.8 min), trip (11.5 min) and second power run (3.5 min) are new. The
tune bench took 65.2 min, so its 4 ps step (note 53) gained nothing in CI.
A startup run at slow without the detector and comparator took 134 s
against 160 s with them, so those blocks explain about a sixth of the
startup bench's rise. The rest of the rise was not traced.

The next clean-clone CI run, of commit 78c0fa9 with the same benches,
took about 31 min for the spec check and 209.7 min of ngspice CPU (whole
53.2, tune 56.4, amplitude 30.1, startup 18.7 min), so the same work varies
by about 20 % on this machine and both runs are over. The budget stands
unmet in signoff/pending. The next steps are to find the
rest of the whole and startup benches' rise, to clock the comparator only
while the amplitude search runs, and to shorten the amplitude bench.

84. Planted fault of the replica read as an error
-------------------------------------------------

The CI run of commit 78c0fa9 ended SIGNOFF FAIL on its fault check alone:
with the replica follower gated from the signal side, every decision of the
trip bench's ramp read above, the post script stopped on "the decisions do
not start below and end above the threshold", and signoff counts a row
that gives no value as an error, not as the pass-to-fail that the fault
must cause. A ramp whose decisions all agree now gives the ramp's end as
the trip, a lower bound of its error, with trip_outside_ramp = 1, while
decisions that turn more than once still stop the bench. signoff sim of
trip at typ, slow and fast on a copy with the patch applied gives 3.96,
4.96 and 2.83 % (trip_corner_error missed at all three), and 1.51, 1.44 and
1.61 % without it, as before. The whole CI was not run again after this
change.

85. Whole-circuit runs past their time-out on a slower machine
--------------------------------------------------------------

The clean-clone CI run of commit 345bf06 ended SIGNOFF FAIL with
function_typ and function giving no value: the whole bench's runs at typ
and fast had not finished after the bench's 28 min, and the run at slow
took 1612 s for 158 552 time points. Every bench ran about 1.3 to 1.7
times longer than in the run of 78c0fa9 (tune 73.1 against 56.4 CPU-min,
amplitude 50.9 against 30.1, startup 31.5 against 18.7), so the machine was
slower a thread, and the spec check's ngspice runs took about 320 CPU-min.
A second clean-clone run of the same commit ran past the 28 min at all
three corners. A single-thread run of the first 20 ns of the typ deck on
the idle machine took 12.1 ms a time point, 86 % of it in the matrix load
(device evaluation). The 28 min had been set against a longest run of
18.5 min; the whole bench's time-out is now 50 min, and the bench and its
rows are unchanged. The CPU stays over its budget in signoff/pending (note
83). For the rest of that rise: the bias block holds 59 of the deck's
about 345 MOS devices and the deck holds it twice, once as the load
divider's bias, and the detector and comparator hold 42 more. In the
clean-clone CI run of 79de857 the whole bench's three runs took 1834 to
1871 s and CI passed.
