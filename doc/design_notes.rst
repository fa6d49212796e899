.. ------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the way, with cause and fix
.. ------------------------------------------------------------------

============================
AGC Channel Design Notes
============================

Each note below records a failure seen in simulation while the first
circuit was built, its cause and the fix now in the schematic. All runs
were on schematics at tt unless a corner is named.

1. VGA stages and bias
======================

1.1 Tail current off by a third
-------------------------------

The first tails used 2u/2u units mirrored from a 1u/1u core diode and
carried 36 % more current than intended, so the chain reached 75 dB.
Every device on NB is now the same 2u/2u unit.

1.2 Common-mode loop margin of 22 degrees
-----------------------------------------

The PMOS diode that sets the load gates made a pole near 10 MHz under a
50 MHz crossover. The CMFB tail was doubled, the mirror ratio halved and
the CMFB pair degenerated with 150 to 300 kOhm of rppd between split
tails. The margin is now above 70 degrees at tt, ss_hot and ff_cold.

1.3 Gain range squeezed into 0.2 V of VCTRL
-------------------------------------------

A single weak-inversion device in the gate drive gave a slope of
1/(n UT), so the whole gain range sat within 0.2 V of VCTRL. A diode
under the converter halves the slope.

1.4 Precharge above the 200 mVpp set point
------------------------------------------

The first onset replica precharged VCTRL to 28 dB of gain at ss_hot,
above the gain that regulation needs at 200 mVpp. The onset current was
lowered from about 125 nA to about 60 nA.

1.5 Stage-3 offset of 170 mV
----------------------------

Tail mismatch and about 11 dB a stage gave 170 mV at 3 sigma. Larger tail
units and a load about 0.6 dB lower brought it to 118 mV.

2. Peak detector and error amplifier
====================================

2.1 Dead zone below 150 mVpp
----------------------------

The PMOS sources that subtract the standing current came from a mirror
whose drain sat at another voltage than the tails, in weak inversion, so
the standing current vanished and VPK stayed near 0 V up to 150 mVpp.
The PMOS reference is now fed from quarter-size replicas of the input
devices with their own tails.

2.2 Peak lost between carrier peaks at ss_cold
----------------------------------------------

Between peaks the summing node fell to ground and had to climb back
through a threshold, which cost 16 to 22 % of the peak. A clamp from the
hold node and doubled copies into the summing node cut this to about
10 %.

2.3 Readout error from drain voltage
------------------------------------

The readout copy of the hold device ran 5 to 9 % high because its drain
sat at another voltage. Both devices now have a channel length of 8 um.

2.4 Detector input capacitance
------------------------------

A w=4 input pair loaded each detector input by 10.8 fF. The pair and its
replicas were halved to w=2, for 5.7 fF with little change in linearity.

3. Demodulator
==============

3.1 Rectifier that cancelled itself
-----------------------------------

Pair B first sank its drains into NMOS diodes. Its tail fixes the sum of
both sinks, so the two rectified halves always summed to zero. PMOS
diodes at the two subtraction nodes now absorb the deficit, so neither
sink is ever starved.

3.2 Inverted DOUT
-----------------

Three slicer stages gave DOUT low on a carrier. The slicer has two.

3.3 Glitches at ff_cold
-----------------------

The 12 MHz ripple on the integrator recrossed the trip point during a
rising edge (44 crossings for 24 edges). A small capacitor from DOUT back
to the integrator gives a positive-feedback kick.

3.4 Demodulator input capacitance
---------------------------------

With 1u/0.3u inputs the Miller charge of the high-impedance subtraction
nodes gave 15.8 fF per side. The inputs were narrowed to 0.5u.

3.5 Unequal rising and falling latency
--------------------------------------

The slicer PMOS was widened to 3u to balance the two edges.

4. Closed loop
==============

4.1 Precharge left on as a soft floor
-------------------------------------

The VCTRL precharge follower stayed connected after power-up. In weak
inversion it still sourced 20 to 100 nA at the VCTRL of 20 to 200 mVpp,
as much as the error amplifier sinks for a 70 mV error, so at 200 mVpp
the loop settled with VPK 68 mV above VREF and the output at 414 mVpp.
The follower's drain now comes through a switch held on by a power-up
pulse (a 0.4 pF capacitor from VDD against a 0.12 uA sink), and the
follower sources only picoamperes afterwards.

4.2 Hold capacitor charged by the supply ramp
---------------------------------------------

The peak detector's hold node charged to 0.22 V during the 1 us supply
ramp, before its bias was up. VPK then sat just under the over-level
release for tens of microseconds, the error amplifier saw almost no
error, and acquisition at 2 mVpp took 38 us. A switch driven by the same
kind of power-up pulse clears the hold capacitor, and acquisition at tt
fell to about 18 us.

4.3 Undershoot after a step up
------------------------------

At 200 mVpp the gain law is steepest (about 460 dB/V), and the error
amplifier cut the gain faster than the held peak released (about 2 us).
A step from 100 to 200 mVpp undershot by 5.3 dB. The fast release sink
of the peak detector was made 2.5 times stronger (about 0.7 us), and the
downward boost of the error amplifier was halved. The undershoot fell to
0.24 dB at tt. The faster release lowers the mean of VPK, so the
regulated level rose from about 330 to about 390 mVpp at tt.

4.4 Overshoot after a step down at ss_cold
------------------------------------------

At ss_cold a 6 dB step down at 200 mVpp halves VPK, an error of about
90 mV, which switched on the upward boost of the error amplifier and
overshot by 2.8 dB. The boost sense device was made four times wider, so
the boost starts near 100 mV of error and such a step settles on the
linear transconductance (0.07 dB in a scratch step at ss_cold, and 0.54 dB
worst in the next ss_cold channel bench).

4.5 Undershoot after a step up at ff_cold
-----------------------------------------

At ff_cold the loop time constant is about 1 us, and the same step up
undershot by 1.75 dB. Weakening the downward boost alone gave 1.27 dB in
a scratch run, so the fast release sink went from 15u to 20u as well and
the boost sink to 0.5u/4u. The scratch step at ff_cold then undershoots
by 1.0 dB, and the regulated level at tt is about 430 mVpp. A release
sink of 30u gave 0.9 dB but a level of 520 mVpp.

4.6 Detector floor at small signals
-----------------------------------

With no carrier the first peak detector settled at VPK of 0.07 to 0.13 V
over the corners, because the clamp that keeps the summing node near the
hold node also trickled current into the hold capacitor, and only half of
the copied standing current was removed. During power-up the error
amplifier saw only about 55 mV of error, below its boost threshold, and
acquisition at ss_hot took about 60 us. The rectifier was rebuilt (notes
7.1 to 7.3), and VPK with no carrier is now under 1 mV at every corner.

5. Benches and tools
====================

5.1 Netlists against the wrong kit
----------------------------------

A PDK variable left in the shell overrode the Makefile's default, and
xschem wrote netlists whose every device was missing. The Makefile now
fixes the kit and rejects a netlist with unresolved symbols.

5.2 Loop-gain formula with the probe quantities mixed up
--------------------------------------------------------

The first Tian formula paired the four probe quantities wrongly and gave
-1.0 on a hand-solved loop whose loop gain was 0.67. The measurement
module now uses the standard form, tested against hand-solved loops, and
the CMFB bench reads and injects on the load side of its series probe as
that form expects.

5.3 Timestep too small at ff_cold
---------------------------------

The channel bench stopped at ff_cold after 4.4 us with a timestep too
small at the IBIAS pin, which the bench drove from a bare current source.
The bench now gives the reference 1 pF of pin and source capacitance and
every node a 1 TOhm shunt (rshunt), which leaves the hold and loop nodes'
leakage in picoamperes.

5.4 Run time of the channel bench
---------------------------------

With reltol 1e-4 the three-leg channel bench did not finish in 30 minutes
on a loaded machine. A scratch leg at 2 mVpp gave the same envelope
within 0.2 % at reltol 1e-3 in half the time, so the transient benches
use 1e-3 with gear integration and a 5 ns step limit.

5.5 Timestep too small at ss_cold in the burst bench
----------------------------------------------------

The burst bench stopped at ss_cold after 60 us, while the 200 mVpp burst
settled, with a timestep too small at the gate line of the PMOS mirrors
that feed the peak detector, error amplifier and demodulator. That line
had only device capacitance. bias_gen now decouples it to VDD with 0.5 pF
and the IBIAS pin to VSS with 0.5 pF, and the bench runs through at
ss_cold (burst acquisition 19.5 us).

5.6 Figures that could not fail
-------------------------------

Settling, overshoot and acquisition were judged against the mean of the
last 5 us of the window being judged, and a window that ended before the
response settled reported its own length. Made-up responses (a 45 us
ringing, a 50 us time constant, an output clipped for a whole burst, an
acquisition at 120 us) all passed. Each is now judged against a level the
response did not set (the regulated level before the first step, the
same input at the end of the run, the level before an idle), must hold
the 1 dB band for 5 us before its window ends, and otherwise prints no
figure, so its row fails. The four cases are unit tests. The burst bench
of the first circuit, rerun at tt on these rules, printed no acquisition
figure, because VCTRL was still rising by 38 to 40 mV per 10 us at the
end of a 60 us idle. With the clamp of note 7.8 and the up-boost of the
second circuit, VCTRL still rose by 32 to 65 mV in the last 10 us of a
60 us idle at tt, ss_hot and ss_cold, so the idle before the judged burst
became 120 us. With the lower regulated level of note 7.13, VPK falls
below the up-boost threshold only about 115 us after the first burst at
tt, and VCTRL rose a further 13 mV in the last 10 us of that idle (an
idle run to 320 us settled at 933 mV from 180 us on). The idle is now
200 us.

5.7 Demodulator not quiet at code 000
-------------------------------------

With no input, 5 of 24 mismatch samples at tt held DOUT high for the
whole 12 us window at code 000 (a scratch copy of the quiet bench). At
the default code 100 none of 8 samples did. The quiet bench and its
mismatch row run at code 100. Code 000 matters to the threshold search,
which must skip it.

5.8 Boost figures read below the precharge onset
------------------------------------------------

The detector bench holds VCTRL and reads the error amplifier's current.
At 0.6 V the hold lay under bias_gen's precharge onset at ff_cold (about
0.63 to 0.65 V), so the one-way precharge source added about 0.9 uA, and
every ff_cold sample read an upward boost after a 6 dB step down
(boost_step = 1, 930 nA). The hold is now 0.7 V, above the onset and
under the clamp at every corner, and the same 20 ff_cold samples read
50 to 90 nA with boost_step = 0.

5.9 Run time of the sign-off run
--------------------------------

The CI run of 54e78f9 took about 55 minutes on eight cores, against an
aim of 30. The whole-channel transients set that time. At the 5 ns step
limit one channel costs about 3.4 s of CPU per microsecond simulated (a
scratch leg at ff_cold, 85 s of wall time for 25 us, run beside three
others), and the channel, burst, loop, pattern and im3 benches together
simulate about 5.8 ms of channel time over their corners and samples,
which is close to eight cores for the 2451 s that the spec group took.
Two cheaper settings were tried on scratch legs and were not kept.
Trapezoidal integration with a 10 ns limit halved the time and gave the
5 ns figures at tt, but at ff_cold the 200 mVpp leg's start-up took 19.1
us against 11.4 us. A 25 us rerun of that leg with gear at 2.5 ns, gear
at 5 ns and trapezoidal at 5 ns agreed among themselves and not with the
10 ns run. Truncation-error control alone (trtol 1 and 2 with a 50 ns
limit) needed 9278 and 6956 time points for those 25 us, against 5070 at
the 5 ns limit, with 3136 and 2374 steps rejected. The benches keep gear
and 5 ns.

Two benches were shortened instead. The legs at 20 and 200 mVpp carry
no pattern, so they now step at 80 and 105 us and end at 130 us instead
of 185 us; their start-up is judged up to 80 us as before. The loop
bench runs its two legs as separate processes for 40 us instead of one
deck for 60 us, because VCTRL at 35 to 40 us lay within 1.5 mV of its
value at 55 to 60 us at every corner of the CI run of 54e78f9. The
channel bench at tt gave the figures of that CI run after the change
(signoff sim at tt). The burst bench keeps its 200 us idle, about a
quarter of the whole run's CPU time, because VCTRL reaches its idle
steady state only 150 to 200 us after a burst at ss_hot.

The CI run of d2b8593, with these benches and the gate drive of note
7.19, took 3560 s: 3184 s for the spec group and 345 s for the two
planted faults, which run after it. Its channel run at ss_hot took 2441 s
of wall time, because its 2 mVpp leg stopped at 10.9 us and ran again
(note 7.20), and the command benches' two or three ngspice runs each
loaded the machine beyond its eight cores. Two further changes follow
it. KLU replaces the default Sparse solver in every simulation of the
channel configuration: a 5 us scratch run of the loop bench's 1 mVpp leg
at ss_hot took the same 1011 time points with VCTRL equal to 1e-9 V and
12.7 s of user time against 16.1 s. signoff sim at tt with KLU then
gave the gain and bias figures of that CI run at tt to every printed
digit, and loop VCTRL of 721.47 and 561.03 mV, as that run's channel
bench settled at 2 and 200 mVpp. The cmfb and powerup benches ran
through at tt and were not compared; the detector, offset and quiet
benches ran through at tt without mismatch, a case that CI does not
run. KLU does not always take the same steps: in the CI run of 35c2664
the detector deck's mismatch sample 4 at ff_cold stopped at 15.03 us
with a timestep too small at IBIAS, a sample that had run through in the
CI run of d2b8593. A rerun of that sample's saved deck with Sparse ran
through (floor 174.6 mV). Decks have no rerun (note 7.20), so the
detector deck selects Sparse again and runs as in the CI run of
d2b8593. The other benches of the CI run of 35c2664 ran through with
KLU and met their rows, and its spec group took 2354 s against 3184 s. The loop_alive row, which exists for the held-VPK fault,
runs at tt only, since vctrl_span judges the same span at every corner
from the channel bench. The a3_sweep bench, which no row uses and which
signoff therefore did not run, moved to the records (make a3_sweep).

The idle cannot simply be shortened. In the burst legs of that CI run
VCTRL rises after the first burst to a plateau (855 mV at ss_hot by
130 us) on which it drifts less than 0.5 mV in 10 us, and then steps up
again by about 24 mV between 170 and 200 us (at tt by 20 mV around
170 us, at ff_cold by 16 mV around 150 us). A drift check placed on the
first plateau would pass while VCTRL still had that step to make. A
scratch rerun of the 2 mVpp burst leg at tt with the loop's inner nodes
saved (circuits of commit 35c2664, to 250 us) shows the cause. After the
burst the hold capacitor discharges at about 0.9 mV/us (286 mV at 50 us,
96 mV at 250 us), and VPK follows it down from 199 mV. VCTRL reaches
bias_gen's clamp by 100 us and rests there at 912 mV on the loop OTA's
current alone. Only when VPK falls under the upward boost's threshold,
near 20 mV at about 165 us, does the boost add its 0.25 uA, and the
clamp then settles 20 mV higher, at 933 mV. The idle steady state thus
waits for the hold to discharge, and the step size is the boost current
over the clamp's transconductance (about 12 uA/V). A faster discharge of
the hold once the carrier has been absent for several bits, or a stiffer
clamp, would shorten the idle that the burst bench needs; neither is
built.

5.10 Echoed line split by a warning
-----------------------------------

A planted-fault run of the model bench stopped at ss_cold with common-mode
lines that did not share their VCTRL points, while the same bench had
passed in the sign-off run beside it. The command benches sent ngspice's
standard output and standard error to one log. The output is written in
blocks and the singular-matrix warnings of the detector filter at once,
so a warning could land inside an echoed line, and where the block
boundaries fall moves with the length of the run folder's path. Standard
error now goes to a file of its own beside the log, and the bench reads
both for failures (tests/test_legs.py).

5.11 Figures that could not fail, second round
----------------------------------------------

The burst bench judged its idle by two 1 us means of VCTRL 10 us apart,
so a climb of 0.95 mV/us passed and a 10 us cycle read zero. The judged
burst now starts from the DC operating point with no carrier, a run whose
operating point came from a transient fails, the reference comes from a
second leg powered up into the same burst, and the idle is judged by the
peak-to-peak of VCTRL and VPK over its last 10 us. At tt the idle VCTRL is
932.83 mV (the 200 us idle reached 932.80 mV), the idle peak-to-peak is
1e-7 mV, and the bursts acquire in 6.42 and 15.75 us against 6.53 and
15.09 us. The bench took 156 s against 458 s (signoff sim at tt, shared
machine).

Each bit is now decided from every simulated point of its middle half,
since nine instants 62.5 ns apart missed a 20 ns glitch. Every step of
the channel bench is watched for 45 us and judged over its whole window,
since a 25 us window passed a step that left the band from 26 to 47 us.
The preamble starts at 40 us and the 20 and 200 mVpp legs step at 35 us,
twice the slowest start-up seen (16.4 us), and the pattern decks end at
82 us. The powerup and detector figures moved to post-processors that
print nothing when their event is missing. The old detector deck also
read its crossing one point late, because (time + 1) - 1 rounds above
time, which moved the floor by up to 0.22 mV. The loop bench now prints
each leg's settled output and their spread, and the hpf bench loads the
filter with vga_stage, which raised the loss at tt from 0.33 to 0.83 dB.

5.12 Run time over the CI limit
-------------------------------

The CI of 3ecd4c6 did not finish within its limit of 7200 s on the CI
machine. On this machine a clean clone of 2a97bb1 had taken 6794 s
(spec group 4250 s, planted faults 2496 s). The machine was loaded
beyond its eight cores throughout, so CPU time sets the spec group's
length: sixteen scratch runs of a 6 us channel leg together took 6 %
more CPU time each than one alone, and eight together none. Three benches
spent much of their CPU time on work that no figure needs. The planted
faults run after the spec group, each with one job at a time, so the
idle noise bench and the model bench, each run at four corners one after
another by its fault, set that group's length.

The block decks that give the model its parameters solved each VCTRL
point's operating point up to four times, and the model, model_noise and
logic benches and the planted fault on stage 5's gate lines each run
them. Every fresh operating point starts with a singular matrix at nodes
that only rppd segments join, and ngspice's dynamic gmin stepping often
crawls to failure before its source stepping converges: stage 6's deck
took 1176 s of wall time at tt in that run. A first try set
gminsteps=20, spice3 gmin stepping, which gives up at once. At tt the
model bench then gave that run's figures within 0.12 % in 144 s alone on
the machine, but at ss_cold and ff_cold the source stepping that followed
failed at some points, and the CI run of c2261ae stopped there.
gminsteps=0 failed in the same way, and so did an iteration limit of 500
or a shunt of 1e10 Ohm on every node, on the decks of those corners. The
decks now keep ngspice's default steps and solve fewer points: the
common mode and the current into VCTRL come from DC sweeps over the grid,
each point starting from the one before; each AC analysis solves its own
operating point, so none is solved before it; and each stage deck and the
chain deck run as two decks of neighbouring points, started together.
signoff sim of the model bench at tt and ff_cold together then took
276 s of wall time, and gave at tt the figures of the CI run of 2a97bb1
to the printed digit but for the model's regulation window, 0.131774
against 0.131776 dB.

The idle noise bench drove the chain with its seeded noise through a PWL
voltage source with a point every 2 ns. ngspice ends a step at every
point of such a source and starts the next one short, about four and a
half steps a point, and one seed's 7 us took 166 s of CPU alone. The
same points through a B source's pwl(), which sets no breakpoints, with
a 1 ns step limit, took 107 s and gave an output of 94.18 against 94.41
mVrms, DOUT high for 4999.2 against 5000 ns and VPK up to 161.9 against
162.1 mV (seed 1 at tt). With a 2 ns limit it took 69 s but gave 92.86
mVrms, because its steps cut the corners of the straight lines, so the
bench keeps 1 ns. Its two .noise analyses now run as two decks started
together. signoff sim at tt then took 184 s of wall time for ten seeds,
with rms error 0.39 dB against 0.41 dB. The pattern_noise record keeps
the PWL source with which its runs were made and takes the same two
.noise decks; it has not been run since.

The bias bench held a 10 ns step limit through its 1.03 ms run, which
the slow supply ramp needs only for its length. With a 100 ns limit,
truncation-error control still sets the step wherever a copy moves.
signoff sim at tt took 39 s against 302 s alone on the machine, with the
same start-up time (0 us) and tail margin (86.9786 mV); the precharge
after the fast ramp read 3.255 against 3.235 us, and VCTRL 21 us after
that ramp 460.15 against 460.46 mV, two figures that no row judges. In
the CI run of 2949a19 the start-up time at ss_hot read 0.275 us against
0.344 us in that of 4595208, against a limit of 5 us.

The CI run of 2949a19 on a clean clone, alone on this machine, passed
in 4467 s: spec group 3432 s, planted faults 995 s, with the verdicts and
the five failing rows of the run of 2a97bb1, all pending, and the
model's gain error over the corners of the run of 4595208, 0.60149 to
0.7694 dB. The channel bench's 2 mVpp legs,
185 us each, ran for 1912 to 2136 s of wall time beside the rest, and
the whole-channel transients took 55 % of the spec group's CPU time
(README). The 30-minute aim is still missed (signoff/pending).

6. Layout
=========

6.1 No EXTBlock on rppd
-----------------------

Magic writes rppd without its EXTBlock layer (111/0), so the kit's LVS
saw no resistor in the hpf. cells/extblock.py copies every pSD shape that
holds SalBlock onto EXTBlock after Magic writes the GDS, which is the
resistor poly grown by 0.18 um, as Magic's own rule for that layer
reads.

6.2 Top metal rules at the hpf via stack
----------------------------------------

The first via stack from the resistor to the capacitor's top plate had a
1 um TopMetal1 strip, under the 1.64 um minimum width and without the
0.42 um enclosure of TopVia1. The strip and the Metal5 landing are now
2.6 um wide.

6.3 Load resistor beside a PMOS drain
-------------------------------------

In vga_stage the stub from a load resistor up to its output track ran
0.05 um from the drain stub of the PMOS load above it. The load resistors
now sit under the gate columns of the PMOS row, whose stubs rise instead
of falling.

6.4 Bandwidth lost to full-width tracks
---------------------------------------

Every net first ran on a metal3 track across the whole 80 um cell, so the
extracted vga_stage carried 506 fF of wiring, with 24 fF between OUTP and
OUTN, and the chain bandwidth fell from 21 to 13 MHz at ss_cold. Each
track now runs only between its outermost vias (376 fF). With vga_input,
vga_stage and hpf all extracted, the gain bench gives 14.7 MHz at ss_cold
and 56.7 dB at ss_hot (signoff sim of the gain bench at the four
corners).

6.5 Latch-up spacing in vga_input and vga_stage
-----------------------------------------------

The upper half of the cross-quad in vga_input lay more than 20 um from
the substrate tie under the tails (LU.b). A second tie row runs between
the two halves of the quad and joins VSS through the VSS column.

In vga_stage all 18 devices of the pair row reached up to 22.5 um from
the only substrate tie, under the tails (LU.b, read for each part of an
N+ diffusion). A second tie row now runs between the tail gate tracks
and the pair's tracks, in the space that was already there, and joins
VSS through the VSS column. By the script's coordinates the far edge of
the pair row lies 12.4 um from it. The cell's size is unchanged and its
wiring capacitance rose from 381.2 to 381.8 fF (signoff extract).

6.6 Resistor segments taller than the load resistors
----------------------------------------------------

In vga_input the CMFB degeneration was first drawn in 30 um segments
beside 25 um load resistors, so the segments ran into the PMOS tracks.
It is now twelve segments of 25 um.

7. Second circuit
=================

The notes below come from the block benches and channel runs made while
the review of the first circuit was answered, on schematics unless a
layout is named.

7.1 Dead zone once the standing current was removed
---------------------------------------------------

Removing the whole standing current of the old rectifier left its
mismatch as a dead zone, so a 6 dB step down could leave the held peak
short. Each half is now a degenerated pair whose drain current is
subtracted from a half copy of the other side's diode, which leaves no
standing current to remove.

7.2 Release switch that leaked
------------------------------

The gate nodes of the carrier comparator cannot fall below the source of
their pair, so the NMOS release switch that they drove leaked. They are
now read by NMOS devices whose sources sit on follower replicas, and a
PMOS inverter drives the enable.

7.3 Trickle into an empty hold
------------------------------

From the floor of the hold node of each pair, a bare diode still charged
an empty hold capacitor. Two diodes in series stopped it but left the
hold at 0.2 V at ss_cold for lack of headroom. The charge path now runs
through a switch that the carrier gate drives.

7.4 Power-up clear that never ended
-----------------------------------

The level POR of the peak detector first used two long PMOS pull-ups,
which beat the 0.5 uA sink at ff_cold and cleared the hold for good. Four
in series against a 1 uA copy of IB release it within 2 us of IB at
every corner.

7.5 Carrier gate open at idle
-----------------------------

With a 70 nA margin, samples with a large gate offset opened the gate
with no carrier. The margin is 0.25 uA. In one of about 120 samples at
ff_cold the gate still opened during zero bits and VPK drooped at
40 mV/us (a detector run outside CI). No row covers the droop yet.

7.6 Precharge floor at the 200 mVpp point
-----------------------------------------

With a 1:1 copy of the converter current, the level-decided precharge of
bias_gen stayed on as a floor 3 to 26 mV under the 200 mVpp point and
sourced 160 to 500 nA into VCTRL there at ss_hot and ss_cold. A 4x copy
put the floor so low that power-up was slow. A 2x copy leaves the floor
33 to 73 mV under that point.

7.7 Leakage of the VCTRL clamp
------------------------------

The clamp sink, with its gate at 7 mV, leaked 2.3 nA at tt and 74 nA at
ff and 85 C, against tens of nA from the error amplifier. Its source now
sits on a diode biased at 0.25 uA, so the sink is off by a reverse Vgs,
and the load on VCTRL is 11 pA at tt and 0.6 nA at ff, 1.08 V, 85 C.

7.8 Idle VCTRL above the gain's top at 85 C
-------------------------------------------

With the clamp threshold at a tenth of the converter tail, idle VCTRL sat
86 mV above the point 1 dB under the maximum gain at 85 C. At a sixth it
sits 31 to 33 mV above.

7.9 Cancelling pair that compressed
-----------------------------------

The one-stage a3/a1 sweep showed why the first pair failed. At the
200 mVpp point the stage expands (a3/a1 of +1.2 V^-2 at tt), because the
main triode conducts below threshold there, and the old pair in weak or
moderate inversion added to it. A 2u/4u pair driven into strong
inversion compresses and cancels it (a3/a1 of -0.09 at tt when its gate
sits 0.5 V above the main triode's gate, against +0.92 without the pair).
With the gate drive that bias_gen gives now, the main triode's gate does
not fall far enough below the source at 200 mVpp. The held IM3 at tt is
-30.3 dBc at 200 mVpp with the first peak detector and -33.6 dBc worst
(20 mVpp) with the second, both from the im3 bench with the core
extracted. A sweep with
the gates driven from bench sources found the law that reaches the
limit: VG from 0.1 V under the source upward at 1.55 V/V of VCTRL, and
VGC a PTAT 0.5 V above VG. Note 7.19 builds it into bias_gen.

7.10 Stage gain row at the converter's top
------------------------------------------

The first stage bench drove VG at the top value that bias_gen gave at tt
(0.695 VDD) at every corner, which gave 9.07 dB at ss_hot against the
9.1 dB that 54 dB and the hpf's loss over six stages need. That value is
bias_gen's and not the stage's, so the stage benches now drive both
triode gates at VDD, and the whole chain's gain is judged by max_gain.

7.11 Carrier gate chattering at power-up
----------------------------------------

At ff_cold and ss_cold the channel bench stopped about 5 us after the
ramp with a timestep too small at VREF, and with a larger pin capacitance
on IBIAS at that node instead. The release enable EN of the peak detector
toggled within 30 ns as the first carrier crossed the gate's threshold.
A 50 fF capacitor on EN slows it, and a leg at ff_cold then ran through.
The benches also decouple the reference pin with 10 pF, as a board
would.

7.12 Loop too slow at the flat top of the gain law
--------------------------------------------------

With the second peak detector the loop regulates near 810 mVpp at
ss_hot against 580 mVpp at tt, so the 2 mVpp leg sits where the gain law
flattens (about 24 dB/V). After a 6 dB step the error amplifier slews at
its 50 nA output limit, and 25 us later the output is still 1.26 dB from
the level before the step (channel bench at ss_hot). A 5:1 output mirror
settled both steps at ss_hot in 13.4 and 12.9 us but overshot by 1.59 and
2.87 dB at ff_cold at 200 mVpp, where the law is steepest. The 10:1
mirror stays, and the row is pending. The lasting fix is a regulated
level that moves less over the corners, or a transconductance scheduled
with the gain.

7.13 Regulated level brought down to the plan
---------------------------------------------

The transfer of the peak detector alone (a 6 MHz tone into the detector
hpf, VPK read after 10 us at each amplitude) showed two causes of the
high and spread level. The 300 kOhm degeneration put VREF at about
0.5 Vpp at the detector input at tt and 0.63 Vpp at ss_hot. At ss_hot
the 2u PMOS diodes left the input devices 0.15 V of drain-source
voltage, so the rectifier compressed and its slope fell to 0.3 V/V
against 0.44 V/V at tt. The degeneration is now 150e-6 long (76 kOhm)
and the diodes and their copies four times wider, which gives 0.45 V
of drain voltage at ss_hot. A sweep of the chain gain against VCTRL (AC at
6 MHz, stages extracted) puts the 2 mVpp point at ss_hot on a slope of
about 45 dB/V before and about 125 dB/V after. In the channel bench
(signoff sim at each corner, VGA cells and hpf extracted) the level is 329 to 337 mVpp at tt, 408 to
417 at ss_hot, 380 to 387 at ss_cold and 276 to 284 at ff_cold, and the
slow step at ss_hot settles in 15.0 us (time constant 8.8 us). The
overshoot after a step up at 200 mVpp, ff_cold, rose from 1.14 to
1.33 dB, because the error amplifier there cuts the gain faster than the
held peak releases.

A degenerated error amplifier with 2 uA tails was tried with this level
(0.53 uS at ss_hot against 0.61 uS, 0.73 against 0.98 at ff_cold). It
settled the slow step at ss_hot in 16.5 us but overshot 1.95 dB at
ff_cold, as its output no longer slews at 50 nA. The plain amplifier
stays.

7.14 Timestep too small at the demodulator's kick
-------------------------------------------------

Two runs of the CI run of f11f9ff stopped with a timestep too small at the
IBIAS pin (the burst bench at tt, 171 us, and a detector mismatch sample
at ff_cold, 15 us), both at the onset of a carrier. A rerun of that sample
with every node saved showed the comparator node CP and the first
inverter of the demodulator moving fastest at the stop, as DOUT switched.
The kick capacitor C2 closes a loop from DOUT back to CP through the two
output inverters, with a gain near 90 and no delay of its own, and gear
integration shrank its step to 6e-21 s. A 20 kOhm rppd in series with C2
let that sample run through with gear, but the loop bench then stopped
at tt 4.9 us after power-up with CP and the first inverter again moving
fastest. With 100 kOhm (about 15 ns with C2), and with C2 taken out, the
loop bench ran through, so the series resistor is 100 kOhm. Trapezoidal
integration also ran through, but the benches keep gear. In the CI run
of 55f3a56 one detector mismatch sample at ss_hot still stopped, at
21.3 us as the carrier ended. A rerun with every node saved showed the first
inverter's output N1 moving fastest, 0.15 V in the last 5 ns step, while
CP, the kick node and DOUT moved by millivolts, so that stop lies in the
output inverters themselves and not in the loop through C2. A rerun of
that sample with 5 fF from N1 to VSS, standing for the wire to the
output pair, ran through, and the same sample without it
stopped at 21.27 us (scratch reruns of the saved deck). The 5 fF is now
in ask_demod. In the CI run of ea28885, with it, the 200 mVpp burst at
ss_hot stopped at 7.06 us with the demodulator's IB line named. Reruns
of the first 12 us of that deck ran through with 0.15 pF from IB to
VSS, and also with the 5 fF taken out. The 0.15 pF is kept beside the
5 fF as a bypass of the bias line, which CP's kick can reach through
the threshold sinks' gate-drain capacitance; the size of that coupling
was not measured. These stops move with small changes of the
demodulator, so each fix is shown only on the runs named here and on the
CI run of 54e78f9, in which every run of the channel configuration ran
through. The earlier stops at the VREF pin and the PMOS mirror line
(notes 5.3, 5.5 and 7.11) may have had the same cause. They were treated
by pin capacitors and were not rerun without them.

7.15 Burst after idle at ss_hot
-------------------------------

With the 200 us idle the 2 mVpp burst at ss_hot starts from VCTRL at
880 mV. The downward boost brings VCTRL to about 810 mV in 6 us and lets
go while the output is still about 2.2 times the regulated amplitude,
because the detector compresses there. The error amplifier then slews at
50 nA (5 mV/us) over about 190 mV on the flat top of the gain law, and
50 us after the burst starts the output is still 1.00 dB from the
reference (burst bench at ss_hot). The 200 mVpp burst there acquires in
14.3 us, and both bursts at tt in 14.9 us. A faster slew or a lower boost
threshold would also speed the correction after a 6 dB step up at
ff_cold, which already overshoots by 1.33 dB, so the row stays pending.
A boost current scheduled from the converter's position on the gain law
would serve both.

7.16 Demodulator offset against the code-100 threshold
------------------------------------------------------

Mismatch sample 4 of 30 at tt held DOUT high with no input at code 100
(CI run of 55f3a56). A DC sweep of the differential demodulator input,
in a scratch copy of the quiet bench with the same seeds, put each
sample's two trip points about 46 mV either side of a centre with a
sigma of about 13 mV; sample 4 was centred at -46 mV, so that DOUT was
high at zero input. The 0.5u/0.3u input pairs set that offset. At
1.5u/0.9u the same sweep gives a sigma of 4.4 mV, trip points 40 mV out
and a worst margin of 24.5 mV (sample 4 again). The input load rises
from 4 to 34 fF per side in an AC run of the same deck, and the chain's
bandwidth at tt from 15.37 to 15.02 MHz (gain bench, signoff sim at tt).
The quiet bench now holds DOUT low in 30 of 30 samples at tt, and the
pattern bench at tt receives 32 of 32 bits (signoff sim at tt).

7.17 Hysteresis on the downward boost
-------------------------------------

The third attempt on the burst after idle at ss_hot kept the boost's
engaging threshold at 2.2 VREF, so that a 6 dB step up stays linear,
and let it go lower: an NMOS switch driven by the boost comparator's
output put an rppd across the top of the VPK divider while the boost was
on. With release at 1.6 VREF (550 kOhm across) the boost let go at
about 757 mV of VCTRL, with the output still about 2.1 times the level
before the idle, because the detector compresses at that amplitude; the
2 mVpp burst at ss_hot was inside 1 dB only for the last 2.1 us of the
window. With release at 1.25 VREF (144 kOhm across) the burst bench gave
44.4 us for 2 mVpp at ss_hot, and the 200 mVpp burst there 16.1 us. At
ff_cold the boost then carried VCTRL from 983 to 633 mV in 5 us while
the held peak lagged the output, the output fell to about 4 mVpp, and
the 200 mVpp burst was still 1.07 dB from the reference when the window
ended; at tt that burst took 22.1 us against 14.9 us. The switch was not
kept. Three recorded attempts (notes 7.12, 7.15 and this one) leave
burst_acquire unmet at ss_hot for 2 mVpp, with its best figure 1.00 dB
from the reference at the end of the 50 us window (CI run of 55f3a56).
In the CI run of 54e78f9, after the demodulator's input pairs grew (note
7.16), that burst ends 1.10 dB off, and the 200 mVpp burst at ff_cold,
34.7 us before, has held the 1 dB band for only 3.4 us when the window
ends (note 7.18).
All runs of this note were burst benches on the schematics (signoff sim
in a scratch clone, one corner at a time).

7.18 Alternating ones at ff_cold
--------------------------------

The 200 mVpp burst at ff_cold that misses its window (note 7.17) does
not settle late. Read from the waveforms of the CI run of 54e78f9, its
output comes near the reference within about 8 us and its ones then
alternate, one above and the next below the reference (+1.44, -1.84,
+1.29, -1.67 dB from 12.5 us on), decaying slowly to +0.64 and -1.03 dB
when the window ends. The burst from power-up in the same leg ends the
same way (-0.88 and +0.51 dB), so the reference is the mean of an
alternation, and the CI run of 13d7f73, whose circuits are those of
55f3a56, shows it too with slightly smaller swings (-0.90 and +0.57 dB
at the end). No other leg alternates. Everywhere else the last six ones
of both bursts lie within 0.06 dB of the reference, except the 2 mVpp
burst at ss_hot after idle, which still falls steadily (note 7.15). The
period-two swing points at a loop that corrects too much on each one
where the gain law is steepest (about 660 dB/V at ff_cold, so 1.5 mV of
VCTRL moves the gain by 1 dB) and at what the loop does during the 1 us
zeros. Its cause was not established. With a bias_gen that builds the
gate-drive law of note 7.9 (VG diode returned to VSS, VGC from an equal
diode on a PTAT node, 0.5 pF on NB), the CI run of commit 2d43b9c
acquired every burst at the four corners within 31.1 us, the 200 mVpp
burst at ff_cold in 8.8 us with its last ones within 0.02 dB, and make
im3_compare on commit 6b80fb4 gave a held IM3 at tt of -43.2 dBc with
the cancelling pair against -28.9 dBc without it. That CI run stopped
with a timestep too small in the channel and loop benches at ss_hot
(10.9 us, node sp) and in the im3 bench at tt (32.2 us). Without the 0.5
pF on NB the 200 mVpp burst at ss_hot had stopped at 48.1 us on NB.
Reruns of the channel leg, the im3 leg and that burst leg with itl4 = 50
stopped at the same instants; the loop leg, whose circuit and input
match the channel leg's for its 40 us, was not rerun. Reruns with every
node saved showed, in the last three 5 ns steps before the channel and
im3 stops, the first output inverter N1 of the demodulator moving by
0.31 V (channel leg at ss_hot) and the peak detector's carrier-gate
nodes GX and GB by 0.54 and 0.19 V (im3 leg at tt, with N1 by 0.14 V),
as in note 7.14, and not a node of bias_gen. With 5 fF on each of GA, GB
and GX and 10 fF instead of 5 fF on N1, the im3 leg stopped at 28.1 us
on the demodulator's bias line instead (scratch rerun). Note 7.20 takes
up these stops.

7.19 Gate drive for the cancelling pair
---------------------------------------

The VG and VGC diodes sat on the source replica, so VG could not fall
under the stage source, and the wider VGC diode put VGC below VG. The VG
diode M23 now returns to VSS and is 0.5u/16u, so VG runs from 123 mV
under the stage source to 666 mV over it at tt. The law stays referred
to ratios, because the stage source follows the replica's I R term and
M23 differs from the main triode in threshold only by body effect. VGC
comes from M24, the same size and current as M23, whose source sits on
vp, a copy of the core current (M53) in a 175u rppd (R5). VGC - VG is
501 mV at tt, 557 mV at ss_hot and 421 mV at ff_cold. M38 takes M24's
current back out of vp, with M37 and M38 4u long against drain error. A
110u rppd (R6) in series with M22 holds the top of VGC 104 mV under VDD
at tt (51 mV at ss_hot, 205 mV at ff_cold), so the top clamp sits nearer
VDD than the 0.15 V of the swept law. Held IM3 at tt (im3 bench, core
extracted) is -48.8, -59.3 and -44.0 dBc at 2, 20 and 200 mVpp in the CI
run of 45ca71c (-49.6, -57.7 and -44.5 dBc in that of d2b8593). At the
im3 bench's settled VCTRL at tt, a3/a1 of one stage at 200 mVpp is -0.27
V^-2 with the pair and +2.56 V^-2 without it at equal a1 (a3_sweep). With
the deck's VCTRL points set to the channel's settled values at tt (0.721,
0.668 and 0.561 V), the a3_sweep bench gives a3/a1 of -2.41, -0.18 and
-0.27 V^-2 with the pair and -2.51, -0.56 and +3.33 V^-2 without it at
equal a1, for 2, 20 and 200 mVpp (signoff sim at tt on commit 71088d3,
vga_stage extracted and bias_gen a schematic; about 5 minutes). The
loop at 200 mVpp is slower (time constant 6.1 us after the step down at
tt, against 2.5 us before), but every channel row is met at tt and
ss_hot.

With this gate drive the burst bench at ss_hot stopped at 48.1 us, with a
timestep too small at NB, while the 200 mVpp burst from power-up ran.
A rerun of the first 55 us of that leg stopped at the same instant, and
the same rerun with 0.5 pF from NB to VSS ran through (scratch reruns of
the saved deck). The tail bias line had only device capacitance and
10 fF of wire. bias_gen now bypasses it with that capacitor (C6). The
channel bench at ff_cold and ss_cold and the burst bench at ff_cold had
run through without it, with every row met (signoff sim in a scratch
clone); there the 200 mVpp burst acquired in 8.8 us, and its ones no
longer alternate as in note 7.18.

7.20 Timestep stops answered by a rerun
---------------------------------------

With the circuits of commit 2d43b9c, signoff sim stopped the loop bench
at ss_hot (leg lo, 10.92 us) and the im3 bench at tt (leg b, 32.19 us)
with a timestep too small, at the instants of the CI run of 2d43b9c.
Newton failed at every step down to 6e-21 s, so the step was not simply
too long for an edge. Scratch reruns of the saved loop deck to 11.3 us ran
through with any of these: a 2 ns step limit, reltol 1e-4 or 8e-4,
chgtol 1e-15 or 1e-16, trapezoidal integration, abstol 1e-10, vntol
1e-5, rshunt 1e10, 10 fF instead of 5 fF on N1, an ideal 100 kOhm in
place of the kick resistor, or ideal capacitors for C1 and C2. They
stopped again with itl4 30 or 100 and with gmin 1e-10. So any small
change of the step sequence carries the run past that instant, and no
element of the circuit was found to cause it. The im3 leg ran through to
34 us at reltol 8e-4 (106 s) and at chgtol 1e-16.

A tighter tolerance on every run costs time. With chgtol 1e-16 the
channel bench at ss_hot met every row in 19 minutes for its 2 mVpp leg,
but the im3 leg took about 10 minutes to reach 34 us, where the first
run had taken under 4 minutes for 70 us of leg a; chgtol 1e-15 took that
leg to 30 us in 138 s against 99 s at the default (all beside other
runs, so the times are rough). The whole-channel command benches (channel, loop, im3 and
burst) therefore run a leg that stops on a timestep too small once more
at reltol 8e-4. The rerun is more accurate than the first run, the first
log stays beside it as a .stopped.log, the command log names the leg, and
a second stop fails the bench. In signoff sim of the loop bench at
ss_hot (commit 71088d3) leg lo stopped, ran again and gave 647.48 mV,
with loop_alive met. The deck benches that signoff runs itself (pattern,
detector and the block benches) have no rerun, and a stop there still
fails the run.

Mismatch sample 27 of the detector deck at ff_cold, which CI does not run
(it runs 20 samples there), had stopped in an earlier scratch run before
the kick resistor of note 7.14. Its deck, taken from the CI run of
35c2664 with the seed set to 27 and Sparse selected as in commit
45ca71c, now runs through: floor 177.7 mV, upward boost engaged at idle,
carrier gate open 0.23 us after the step down, no boost on that step,
droop 2.4 mV/us (scratch run).

The ramp deck of the records, a deck with no rerun, stopped at tt on
commit 611b0b7 at 99.65 us with a timestep too small at IBIAS. Its saved
deck run again at reltol 8e-4 ran through to 250 us (AGC Channel
Records, section 2).

7.21 Gain law that followed the supply
--------------------------------------

The converter compared VCTRL with VZ from an rppd divider at 0.65 VDD,
while VCTRL sits on its capacitor to VSS. With VCTRL held at the settled
2 and 200 mVpp points, 10 mV more supply moved the chain gain at 6 MHz by
-2.18 and -0.79 dB at tt, -1.16 and -0.72 dB at ss_hot, -1.66 and
-1.16 dB at ss_cold, and -3.03 and -1.17 dB at ff_cold (supply bench).
VZ is now the gate of a replica of the reference half (M55 and M56, equal
to M25 and M26). The replica carries one tail unit from the core mirror
(M54) on an rppd of 220u (R7), so VZ is two gate-source voltages plus the
core's I R, and the tail node sits at that I R term when the reference
half carries the tail. The margin vds - vdsat of the converter tail M19
at ss_cold's 200 mVpp point rose from 4.8 to 67 mV. The shift is now
0.11 to 0.19 dB at the four corners (signoff sim of the supply bench).

7.22 Core current that followed the supply
------------------------------------------

With VZ referred to VSS, 10 mV of supply still moved the gain by up to
-0.56 dB at ss_cold (scratch sweep, VCTRL 0.70 V). The core current rose
0.6 % for 10 mV, because M2's drain sat one PMOS gate-source voltage
under VDD and drain-induced barrier lowering raised its current, which
moved VZ by 1.5 mV and VCM by 1.4 mV. The NMOS cascode M57 now holds M2's
drain off the supply, and M58 sits on M1's side. The current moves 0.08
to 0.12 % for 10 mV over the corners. R1 went from 31u to 28u to restore
5.1 uA at tt, and M54 and M14 are longer (8u/8u and 8u/4u) for less
output conductance.

7.23 Core cascode in triode at ss_hot
-------------------------------------

With its gate on VCM, M57 had 59 mV of drain-source voltage at ss_hot,
where VCM is 0.70 V, so M2's drain still followed the supply and the
2 mVpp point moved 0.32 dB for 10 mV. M57's gate now takes a tap a third
of the way down VCM's I R term (R2 of 35u over R8 of 71u), which leaves
it 148 mV at ss_hot, and the shift there is 0.11 dB. With M58 on the same
tap, the gain bench's operating point at ss_cold did not converge, so
M58's gate is back on VCM, where it conducts in triode.

7.24 Top of VGC at the 2 mVpp point
-----------------------------------

VGC's top is still set against VDD through M22 and R6. At the 2 mVpp
point at ss_hot VGC sits about 40 mV under VDD and moves about 8 mV for
10 mV of supply, which adds about +0.09 dB against the negative shift of
the rest (scratch sweep with M22 on a fixed supply). At tt, ss_cold and
ff_cold VGC is further from its top at that point and moves by about
1 mV or less.

7.25 Idle gain raised by the new reference
------------------------------------------

The VCTRL clamp still follows VZ, so with the new reference the maximum
gain rose from 63.0 to 64.6 dB at tt, from 58.2 to 62.9 dB at ss_cold and
from 58.4 to 61.5 dB at ss_hot (gain bench, signoff sim). That is the
idle gain, and it raises the idle noise of note 9.1. A clamp referred to
a gain replica is not yet built.

7.26 Cold tails in the peak detector and the demodulator
--------------------------------------------------------

The tails of both cells are IBIAS copies, so their current does not fall
in the cold, but their source nodes do, since each sits one input
gate-source voltage under VCM and VCM follows the core's PTAT current.
With no signal at ss_cold the pair tails of peak_det had 1 and -8 mV of
vds over vdsat, its follower tails MRTA and MRTB 14 mV, and the
demodulator tails M3 and M4 11 and 14 mV (M3 then carried 8.4 uA of its
10 uA). Under the regulated carrier the source node of peak_det fell to
about 80 mV. Widening a tail alone does not reach 50 mV, because vdsat
stops falling near 85 mV at -40 C in weak inversion. Every device on IB
in peak_det now uses 2 um fingers in place of 0.5 um at the same 8 um
length (MB0 40u, tails 24u), and the inputs are twice as wide and twice
as long (MA1 and MB1 4u/1u, the half devices 2u/1u, the followers
1u/1u), which lifts the source nodes by about 30 mV. In ask_demod the IB
family uses 2 um units (M3 and M4 40u/2u) and the input pairs are
3u/0.9u. The bias bench gives at least 73 mV in peak_det and 62 mV in
ask_demod at the four corners. The small-signal input load per side rose
from about 37 to 74 fF for the demodulator and from about 37 to 82 fF
for peak_det (AC run at tt), and the gain bench gives 13.9 MHz of
bandwidth at tt and 12.9 MHz at ss_hot.

7.27 Carrier gate open with no carrier
--------------------------------------

The droop samples of note 8.7 hold the gate open from power-up, with no
carrier at all. In an operating point with the same seeds, EN is high and
GA or GB sits at 0.59 to 0.67 V in ss_cold samples 6, 7 and 16, against
0.28 to 0.47 V in samples that pass. GA is a high-impedance node whose
rest is set by the output conductance of the 0.5 um input half MA2G, so
the current that trips the gate is 167 to 448 nA over the corners rather
than the 0.25 uA of MIGA. A DC sweep of a current into GA, with one
device at a time offset by its mismatch sigma, put the spread of that
trip at 107 nA at ss_cold and 143 nA at ff_cold, led by the split between
MA2Y and MA2G (88 nA) and the pair offset through MA1 (46 nA). The trip
was about 1.4 sigma from zero, which fits 7 failing samples in 60. The
longer and wider inputs of note 7.26 bring the spread to 61 and 82 nA.
MIGA at 2.25u/8u (about 0.28 uA) puts the trip at 258 nA at ss_cold,
245 nA at ff_cold and 438 nA at ss_hot, three or more sigma from zero. A
3u/8u margin source tripped at 638 nA at ss_hot, and the gate then took
4.4 us to open after a 6 dB step down in the nominal detector deck, so
2.25u was kept. The detector deck now droops at 0.95 to 1.45 mV/us at
ss_cold and 2.45 to 3.85 mV/us at ff_cold over 20 samples each, and at
2.2 to 3.1 mV/us at ss_hot over 50 samples, and the gate opens after the
step in 0.36 to 0.43 us at ss_hot (signoff sim on the schematic).

7.28 Boost sink of the error amplifier at idle
----------------------------------------------

With no carrier the upward boost is on and its switch MUS is fully on.
The switch's gate is the comparator output, which rises no further than
the PMOS pair's source node, so MUS's source USRC sat near 0.13 V and the
bias bench read the sink MUI 22 mV under its vdsat at ss_hot and 14 and
22 mV over it at ss_cold and tt. The boost current then ran about 10 %
under its IB copy. MUS went from 1u/0.5u to 12u/0.5u, which lowers its
gate-source voltage in weak inversion and lifts USRC. A 6u switch left
49.8 mV at ss_hot. With 12u the bias bench reads error_amp's worst margin
at 72 to 120 mV. The row's worst device is MUI at ss_hot (71.7 mV) and
bias_gen's replica tail M17 at the other three corners (60.4 mV at
ss_cold, 72.3 at ff_cold, 87.0 at tt), from signoff sim of the bias
bench at the four corners. The detector deck at tt meets every detector row with it.
The switch has since moved below MUI (note 10.1).

8. Real-number model and threshold search
=========================================

The notes below come from the model bench and the logic bench at tt,
run with signoff sim while the model was built (vga_input, vga_stage
and hpf extracted, the other cells schematics).

8.1 Model gain 1 dB above the chain
-----------------------------------

The first stage runs drove each stage's input at VCM. In the chain the
input of stages 2, 3, 5 and 6 sits at the output common mode of the stage
before, which lies 25 mV under to 34 mV over VCM at tt (VCTRL 0.6875 V),
and the triode's gate drive is referred to VSS, so the gain follows the
input common mode by up to 42 dB/V a stage where the law is steepest.
The model then read 0.3 dB high at the top of the range and up to 1.58 dB
high at 0.6875 V. Each stage run now also moves its input common mode by
30 mV and records the gain and output common mode there, and the model
carries the common mode from stage to stage (stages 1 and 4 start at
VCM). The worst error at tt fell to 0.51 dB. Gains are tabled in dB,
since interpolating the linear gain between points 25 mV apart reads high
where the law is exponential.

8.2 Regulated level 2.6 dB under the channel's
----------------------------------------------

With the peak detector run alone, the model regulated at 244 mVpp where
the channel regulates at 330 mVpp (VCTRL 714 against 721 mV at 2 mVpp).
A 45 us leg of the channel at 2 mVpp (scratch run at tt, KLU) showed VPK
at 185 mV for a detector input of 158 mV peak, against about 250 mV in the
block run at that input. The block run had left out VPK's load, the error
amplifier's input divider of about 1 MOhm against the readout's rppd of
about 330 kOhm. With the error amplifier on VPK, and the carrier fed from
a 20 kOhm stand-in for stage 6 through the detector filter, the model
regulates at 332 to 335 mVpp with VCTRL at 722, 667 and 562 mV for 2, 20
and 200 mVpp, against 721, 668 and 561 mV on transistors (design note
7.19).

8.3 Peak detector release and attack
------------------------------------

A constant release rate, read from a step down from 0.3 to 0.15 V peak,
left the model's hold 26 % under the peak between carrier cycles, while
VPK in the block run ripples by about 3 %. That step runs with the
over-level release on. The release with the carrier present is now read
below the over-level threshold (0.12 to 0.06 V peak) as a time constant,
1.6 us at tt, and the over-level release as a rate of its own.

The attack was first a charge time constant fitted to VPK's rise after a
step up. It came out near 300 ns, so at 200 mVpp the over-level release
held the model's VPK at its threshold after a 6 dB step up, and the step
settled with a time constant of 12.4 us against 5.0 us on transistors.
In the block run VPK rises with a time constant of 0.4 to 0.5 us after
every step, above the over-level threshold as well as under it, which is
a lag of the readout and not a slow charge. The model's hold now follows
each carrier peak within a few nanoseconds and VPK lags it by the time
read from a step under the threshold. The model's time constants at tt
are then 2.2 and 3.2 us at 2 mVpp, 2.7 and 3.8 us at 20 mVpp, and 6.4 and
5.7 us at 200 mVpp, against 2.0 and 2.5, 2.5 and 3.5, and 6.1 and 5.0 us
on transistors (README, CI run of 45ca71c).

The transfer table also lacked a point at zero input, so the model's VPK
never fell under 70 mV with no carrier and the upward boost never
engaged. The floor with no carrier (0.6 mV at tt) now closes the table.

8.4 Idle in noise on the model
------------------------------

With the chain's input-referred noise at the clamp from .noise (16.1
nV/rtHz at 6 MHz at tt) as seeded white noise at the model's input, the
idle model settles at VCTRL 824 mV with VPK at 185 mV, and DOUT is high
for the whole idle at codes 000 to 100 and for 67 of 200 us at 111
(model_noise bench, CI run of a1127c1). The loop regulates on its own
noise, as the design review found for the circuit (R29, V1 and V2), so
the threshold search on the model finds no quiet code and returns 111
with both flags. The figures are printed by the model and model_noise
benches and judged by no row. The logic bench therefore runs the cases
that force DOUT on the model without noise, where only the forcing makes
a code noisy.

8.5 Icarus traps
----------------

Four behaviours of Icarus 13 were met. $finish(1) ends vvp with status
0, so the model's checks use $fatal. A string compared in a continuous
assignment stopped vvp with an internal error, and $isunknown on a
concatenation of known bits returned true, so the testbench decodes its
case name once and tests for X with a reduction XOR. The name before is
reserved in SystemVerilog and cannot name a variable.

8.6 Search reference opened its first window early
--------------------------------------------------

The logic bench's own reference first opened a window SETTLE_CYCLES after
the request, while the search waits WAIT_CYCLES first, so the climbing
case failed on a VCTRL read 400 us too early. The reference now waits
the search's own count before its first window.

8.7 Carrier gate open in zero bits in the cold
----------------------------------------------

The detector deck has always printed the droop of VPK over four zero
bits, and no row judged it. With a row at 4 mV/us, samples 6, 7, 10 and
16 of 20 at ff_cold droop at 32 to 36 mV/us (signoff sim of the detector
bench on commit 5bfd2ce, and the CI run of a1127c1). The same CI run
runs the deck at ss_cold too, for another row, and there samples 6, 7
and 16 droop at 40 to 41 mV/us. Every other sample at the three corners
droops at 0.9 to 3.6 mV/us. The row now covers ss_cold as well. In those
samples the carrier gate stays open with no carrier, the failure of note
7.5, which an earlier run outside CI had found in one of about 120
samples at ff_cold. The gate compares a copy of the rectified current
with a hold-referenced current plus a 0.25 uA margin. The offset of the
small copying devices exceeding that margin is the likely cause, which
no run has yet shown device by device. A larger margin trades against
the gate opening after a 6 dB step down at ff_cold (detector_gate). No
circuit change was tried, and the row stands in signoff/pending.

8.8 Model bench stopped by the new gate and converter
-----------------------------------------------------

In the CI run of f7ae1f1 the model bench gave no value at ss_hot and
ss_cold. At ss_hot the carrier gate of design note 7.27 stays shut at
0.05 V peak from no carrier and closes after the 0.12 to 0.06 V step, a
share of 0.5, so those two levels read the droop of a shut gate and the
transfer fell with amplitude. At ss_cold the stage decks' operating point
did not converge at the lowest VCTRL points, where the converter of note
7.21 is off and its nodes float. The transfer now takes only levels at
which the gate stays open, the release is read on a step from 0.12 to
0.08 V, a share that every corner holds open, and the stage decks carry
a 1 TOhm shunt on every node. signoff sim of the model bench on f19da65
then gives 0.77 dB at ss_hot and 0.69 dB at ss_cold. At ss_hot the VPK
lag is still read on the step from 0.05 to 0.10 V, where the gate opens
during the step, so it includes the gate's opening time.

9. Idle noise and supply
========================

The notes below come from signoff sim runs at tt on commit 3340add's
circuit (vga_input, vga_stage and hpf extracted, the other cells
schematics), while the idle noise and ripple benches were built.

9.1 Idle receiver on its own noise
----------------------------------

The idle_noise bench holds VCTRL at the loop's idle point with no carrier
(932.8 mV at tt, where the chain gain at 6 MHz is 63.0 dB) and drives the
chain with noise shaped as its input-referred spectrum from .noise (16.1
nV/rtHz at 6 MHz). The chain output carries 101 mVrms from 100 kHz to
100 MHz by .noise and 0.32 dB more in the transients, and the detector
input 95.4 mVrms against a code-100 trip of 40.2 mV, 0.42 sigma. DOUT is
high for all 5 us of every one of the ten seeds, and VPK rises to 198 mV,
above VREF. These are estimates from .noise, because devices are silent
in a transient.

The levers were first compared by .noise at the detector input alone
(scratch decks at tt beside the bench, not in CI):

.. list-table::
   :header-rows: 1

   * - Detector branch
     - VCTRL (V)
     - Gain to the detector at 6 MHz (dB)
     - Noise at the detector (mVrms)
     - Trip over sigma
   * - as built
     - 0.933
     - 62.5
     - 95.4
     - 0.42
   * - as built
     - 0.767
     - 54.5
     - 51.1
     - 0.79
   * - 1 pF across DETP and DETN
     - 0.933
     - 55.7
     - 37.7
     - 1.07
   * - 2 pF across DETP and DETN
     - 0.767
     - 43.5
     - 12.5
     - 3.22

The noise at the detector has an equivalent bandwidth of about 36 MHz,
twice the 16.6 MHz that the plan assumed, because the later stages' noise
is shaped by fewer poles. An idle gain limited to 54 to 56 dB alone
leaves about 0.8 sigma, and a single pole in the detector branch gains
about 4 dB at equal gain to the detector. With the chain at 54 dB, about
4 sigma needs a noise bandwidth near 1.5 MHz at the detector, which takes
a band-pass of Q near 4 at 6 MHz rather than RC poles. No lever is yet in
the circuit, and the idle rows stand in signoff/pending.

9.2 Envelope ripple from the supply
-----------------------------------

With 10 mVpp on VDD and the converter still referred to 0.65 VDD, the
2 mVpp pattern is received 32 of 32 at tt, while the envelope of the
regulated output carries 73.2 mVpp (22 %) of ripple at 100 kHz and
57.5 mVpp (17 %) at 1 MHz (make ripple at tt, before the converter was
changed).

10. Pattern in the chain's own noise
====================================

The pattern_noise record (make pattern_noise, AGC Channel Records,
section 6) runs the whole channel, core extracted, receiving the 2 mVpp
pattern with seeded noise shaped as the .noise input spectrum at the
VCTRL where 2 mVpp settles. Its figures are estimates from .noise.

10.1 Boost switch leakage at ff, 1.32 V, 85 C
---------------------------------------------

At ff, 1.32 V, 85 C the channel regulated at 683 mVpp with VPK near
310 mV against VREF at 185 mV, and with noise it made 5 errors at code
111 and 12 at code 100 in the worst of four seeds (pattern_noise at
ff_hot_high on the circuit of c7d202c). Scratch operating points of
bias_gen and error_amp with VCTRL held at 0.59 V and VPK swept found
the error amplifier's null at VPK = 315 mV at that corner, against
194 mV at tt. The upward boost switch MUS, 12u/0.5u above its current
source MUI, leaked 87 nA into the boost mirror with its gate 22 mV under
its source, and MUPO passed it to VCTRL, while the OTA's own output
spans only about 70 nA either way. The leak was 3.6 nA at tt and 9 nA at
ss_hot. A longer switch (12u/1u) still leaked 82 nA, and a fixed keeper
on BSTP took a third of the boost current. The switch now sits below
MUI, 0.5u/0.5u, with its gate on the comparator's full swing and its
source at VSS. It leaks 3.8 nA at that corner, the boost current is 293
nA at tt (280 before), and MUI's drain sits at BSTP, far from triode.
pattern_noise at ff_hot_high then regulates at 342 mVpp with VPK at 183
to 186 mV before the preamble, and makes 1 error at code 111 and 2 at
code 100, all in zero bits. In the CI run of 4595208 the model's idle
climb at ss_hot takes 201.9 us, against 127.9 us in signoff sim of the
model bench on f19da65 with the switch above MUI. The leak that pushed
VCTRL up is gone, which may explain it, but the cause was not traced, and
the threshold search's wait now covers 2.0 times that climb
(signoff/pending).

10.2 Demodulator averaging against the noise of zero bits
---------------------------------------------------------

The remaining errors were zero bits that tripped DOUT. The chain's
input-referred noise at the regulated gain is 25 to 35 nV/rtHz at 6 MHz
with an equivalent bandwidth near 20 MHz, so the carrier's peak stands
only about 17 dB over the noise. At the demodulator input the noise is
15 to 28 mVrms against trips of 29 to 39 mV at code 100 and 42 to 57 mV
at code 111 (pattern_noise on commit fec0283 at tt, ss_hot, ss_cold and
ff_cold). With CP held at half the supply in a scratch deck, the noise
alone pulls 1.8 to 2.0 uA from the rectifier at tt, ss_cold and ff_cold,
against sinks of 3.5 to 4.7 uA at code 100 and 5.2 to 7.0 uA at code
111, and the carrier at the regulated level pulls 11 to 13 uA. Code 111
therefore sits near the middle, and code 100 leaves a zero only 1.5 to
2.8 uA to fall with.

The chain outputs of the noisy runs were replayed into the detector
filter, peak_det and ask_demod in scratch decks, which at ff_hot_high
gave the same bits as the whole channel at 1x and at 4x. The table gives the bits received at code
111 for each seed with CP and the kick capacitor at their first values
(0.5 pF and 0.15 pF), twice and four times. The 4x column is from
pattern_noise on fec0283 (whole channel), the ff_hot_high column at 1x
from commit a6f776d, and the rest from the replays.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1x
     - 2x
     - 4x
   * - tt
     - not run
     - 32, 32, 32, 32
     - 32, 32, 32, 32
   * - ss_hot
     - not run
     - 32, 32, 32, 32
     - 32, 32, 32, 32
   * - ss_cold
     - 32, 32, 32, 32
     - 32, 32, 32, 32
     - 32, 32, 31, 32
   * - ff_cold
     - 31, 32, stop, 30
     - 30, 31, stop, 30
     - 30, 30, 31, 30
   * - ff_hot_high
     - 32, 31, 32, 32
     - 32, 32, 32, 32
     - 32, 32, 32, 32
   * - ff_hot_low
     - 32, 31, 32, 31
     - 32, 32, 32, 32
     - 32, 32, 31, 31

At 1x a zero trips on the noise, and at 4x a zero falls too slowly
against the noise's own rectified current and a weak one rises too late.
CP is now 1 pF and the kick 0.3 pF (2x), and the channel bench reads a
latency of 123 to 168 ns over the four corners (CI run of 4595208). The
whole channel at 2x (pattern_noise on 4595208, AGC Channel Records,
section 6) receives at code 111 what the replays received at tt, ss_hot,
ss_cold, ff_cold and ff_hot_high, with 30, 31, 31, 30 at ff_cold where the
replay of seed 3 had stopped. At ff_hot_low it receives 32 of 32 in every
seed, and at ff, 1.08 V, -40 C 32, 32, 32, 31.
Code 100 misses bits at every corner run, 3 to 9 of 32 in the worst seed
at 4x, 2 at ff_hot_high at 1x and 2 to 6 at 2x in the whole channel,
because its sink lies too close to the noise's pull. The
replay of seed 3 at ff_cold stopped on a timestep too small at 49.9 us at
both 1x and 2x. The pattern in noise is therefore received at code 111,
which a search in noise also chooses (note 8.4), and code 100 receives it
only without noise.

10.3 Gain pumped by the carrier gate in zero bits at ff_cold
-------------------------------------------------------------

At ff_cold the misses at code 111 are ones, not zeros. In zero bits VPK
falls to 45 to 67 mV within three bits, against 143 to 152 mV without
noise, which only the gated fast release can do, so the noise at the
detector input (15 mVrms) opens the carrier gate, whose threshold is a
sixteenth of the held current plus a fixed 0.28 uA. The error
amplifier, at its full output current, then raises VCTRL from 602 to 634
mV over four zero bits, about 10 dB on the gain law at ff_cold, the
steepest of the corners. The next one reaches 590 to 620 mVpp, and VCTRL
falls 38 mV within that bit, faster than the OTA alone can move it, so
the downward boost has engaged. The ones that follow arrive at 160 to
235 mVpp against 287 mVpp regulated. Their
rectified current then barely exceeds the code-111 sink, and they rise
late (pattern_noise on fec0283, seeds 1 to 4). The same pumping is
smaller at the other corners (4 to 12 mV of VCTRL). At 2x (pattern_noise
on 4595208) the bits decided from the runs' DOUT show misses of both
kinds at ff_cold: the fourth zero of the first run of zeros, where DOUT
straddles its threshold, in seeds 1 and 4, and ones after zeros that
straddle it in every seed. At ff, 1.08 V, -40 C the one miss is that
fourth zero, in seed 4. The gate's level
must still open after a 6 dB step down under mismatch (note 7.27), so a
gate that integrates over several carrier cycles, or a band limit in the
detector branch (note 9.1), is the lever rather than a higher threshold.
Neither is built, and the row stands in signoff/pending at ff_cold.
