.. ------------------------------------------------------------------------------
.. failures.rst    Design failures, their causes and fixes
.. ------------------------------------------------------------------------------

MANOR design failures
=====================

Each failure met while the first cut was built is noted below with its cause
and its fix.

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

15. Open: divider chain at slow, code 63, and at ss, 85 C
---------------------------------------------------------

At slow, code 63 (12.17 GHz carrier, 6.1 GHz into the converter) gives no
div64 edges. A tapered inverter chain driven by an ideal pulse cannot carry
6.2 GHz rail to rail at ss, -40 C, 1.08 V (0.22 to 0.96 V), so the converter's
driver needs another form. At ss, 1.08 V, 85 C, cml_div2's output swing
collapses to 30 to 50 mV a side at 13.2 GHz, and the converter's first driver
inverter, DC-coupled to a stage resting at 0.73 V, switches near 0.5 V and
sticks low. Both stand in signoff/pending.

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
