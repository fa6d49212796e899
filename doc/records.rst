.. ------------------------------------------------------------------
.. records.rst
.. Runs kept outside CI, with their results
.. ------------------------------------------------------------------

======================
AGC Channel Records
======================

The runs below are too long for CI or lie outside the four signed-off
corners. Each names the make target and the commit it ran on. In the
crossings and ramps runs vga_input, vga_stage and hpf are the extracted
layouts and the other cells are schematics; make im3_compare runs every
cell as a schematic, so that the variant without the cancelling pair
needs no layout of its own. The crossings run was made on commit
a6671fe and the ramps run on commit 611b0b7, whose circuits are the
same. The IM3 comparison ran on commit
6b80fb4 and the a3/a1 sweep on commit d2b8593, whose circuits are those
of a6671fe. The ripple run of section 5 ran on later circuits, named
there.

1. Crossings
============

`make crossings` runs the short benches (gain, cmfb, bias, offset,
quiet, powerup, detector and loop) once at four corners that pair the
ranges of the specification the other way round. It ran on the circuits
and benches of commit a6671fe, with the gate drive of design note 7.19,
on nominal devices (--samples 0, so the rows that are judged over
mismatch samples print their figures without a verdict). The corners
are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

The table gives each row's worst figure over the four crossings, from
that run's log (build/records/crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range
   * - max_gain
     - at least 54 dB
     - 56.03 dB
     - ss_bcs
     - 56.03 to 67.93 dB
   * - bandwidth
     - at least 9 MHz
     - 13.31 MHz
     - ff_wcs
     - 13.31 to 16.99 MHz
   * - bias_startup
     - at most 5 us
     - 0.29 us
     - ff_hot_low
     - 0 to 0.29 us
   * - cmfb_phase_margin
     - at least 45 deg
     - 81.46 deg
     - ss_cold_high
     - 81.46 to 88.24 deg
   * - loop_alive (VCTRL span, short loop bench)
     - at least 50 mV
     - 133.5 mV
     - ff_hot_low
     - 133.5 to 166.3 mV
   * - precharge_ramp_10us
     - at most 8 us
     - 1.55 us
     - ss_bcs
     - 1.05 to 1.55 us
   * - precharge_ramp_100us
     - at most 8 us
     - 0 us
     - every crossing
     - 0 us
   * - precharge_level_10us
     - at least 300 mV
     - 395.8 mV
     - ss_bcs
     - 395.8 to 692.4 mV
   * - detector_floor, nominal
     - at least 170 mV
     - 183.7 mV
     - ff_hot_low
     - 183.7 to 188.9 mV
   * - detector_boost_idle, nominal
     - 1
     - 1
     - every crossing
     - 1
   * - detector_gate, nominal
     - 1
     - 1
     - every crossing
     - 1
   * - detector_boost_step, nominal
     - 0
     - 0
     - every crossing
     - 0
   * - demod_quiet, nominal
     - 0 ns
     - 0 ns
     - every crossing
     - 0 ns

Maximum gain at ss_bcs keeps 2.03 dB over its limit, the least margin of
any row there (0.03 dB on commit 6412510, before the gate drive). The
stage-3 offset bench printed a nominal offset under 0.01 mV at every
crossing; its row is judged over 50
samples in CI and was not judged here. The whole channel bench (the
regulated window, settling and overshoot) does not run at the crossings;
it ran once at ff_hot_low while bias_gen was redesigned, before the
present peak detector, and regulated 2, 20 and 200 mVpp within a
1.25 dB window.

2. Whole channel on slow supply ramps
=====================================

`make ramps` runs the 2 mVpp channel on 10 us and 100 us supply ramps at
tt and ss_hot and judges acquisition, from the end of each ramp to the
output within 1 dB of the level it settles to, against the startup limit
of 100 us. It ran on commit 611b0b7 (the circuits of a6671fe, with the
gate drive of design note 7.19) and gave the following (schematics of
bias_gen, peak_det, error_amp and ask_demod, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 us ramp
     - 100 us ramp
     - Settled output
   * - tt
     - 7.3 us
     - 5.6 us
     - 330 mVpp
   * - ss_hot
     - 15.5 us
     - 10.2 us
     - 404 mVpp

Both ramps are met at both corners. At tt the deck stopped at 99.65 us
with a timestep too small at IBIAS, and signoff gave no figure. The
figures above for tt come from that run's saved deck run again with
reltol 8e-4 in place of 1e-3, as the command benches do after such a
stop (design note 7.20), and post-processed by benches/ramp_post.py.
On commit 6412510, before the gate drive, the same target gave 9.5 and
6.8 us at tt and 22.9 and 12.2 us at ss_hot. The level-decided precharge
and hold clear that these runs exercise are also shown on every corner
by the powerup block bench in CI.

3. IM3 with and without the cancelling pair
===========================================

`make im3_compare` runs the im3 bench at tt on the schematics of the
product and of a copy without the cancelling pair (the patch
benches/variants/no_cancel.patch, at equal current). It ran on commit
6b80fb4, with the gate drive of design note 7.19 in bias_gen, and wrote
the table below (build/im3_compare/im3_compare.txt, dBc).

.. list-table::
   :header-rows: 1

   * - Input
     - With the pair
     - Without it
     - Improvement
   * - 2 mVpp, gain held
     - -48.46
     - -48.63
     - -0.17
   * - 20 mVpp, gain held
     - -56.26
     - -50.73
     - 5.54
   * - 200 mVpp, gain held
     - -43.20
     - -28.87
     - 14.33
   * - Worst, gain held
     - -43.20
     - -28.87
     - 14.33
   * - Worst, loop closed
     - -19.27
     - -5.59
     - 13.68

The pair improves the held figure by 14.3 dB at 200 mVpp and 5.5 dB at
20 mVpp, and leaves 2 mVpp unchanged. Each variant is held
at the gain its own loop settles to, so the held outputs differ: 488,
488 and 494 mVpp composite peak to peak with the pair, and 488, 515 and
533 mVpp without it. Part of the difference at 20 and 200 mVpp, roughly
twice the output difference in dB, comes from that higher level. The
earlier run on commit 6412510, with the gate drive that kept VG above
the stage source, gave -30.13 dBc worst with the pair and -30.49 dBc
without it.

4. One stage's a3/a1 along the gate-drive law
=============================================

`make a3_sweep` runs the a3_sweep bench at tt and ff_cold: bias_gen (a
schematic) sets VG and VGC at the settled VCTRL of the 2, 20 and
200 mVpp legs of the channel bench in the CI run of d2b8593, and one
extracted vga_stage, loaded by a second, is swept over +-60 mV of
differential input. A least-squares fit of a1 x + a3 x^3 gives a3/a1.
The same stage with the cancelling pair's gates at VSS is brought to the
same a1 by a bisection of its VCTRL. It ran on the circuits of commit
d2b8593 (the deck's settled values were then brought to that CI run)
and wrote the figures below (V^-2).

.. list-table::
   :header-rows: 1

   * - Corner, level
     - VCTRL
     - a3/a1 with the pair
     - VCTRL without
     - a3/a1 without
   * - tt, 2 mVpp
     - 0.721
     - -2.41
     - 0.743
     - -2.51
   * - tt, 20 mVpp
     - 0.668
     - -0.18
     - 0.706
     - -0.56
   * - tt, 200 mVpp
     - 0.561
     - -0.27
     - 0.687
     - +3.33
   * - ff_cold, 2 mVpp
     - 0.813
     - -3.28
     - 0.833
     - -3.60
   * - ff_cold, 20 mVpp
     - 0.759
     - -0.36
     - 0.807
     - +0.006
   * - ff_cold, 200 mVpp
     - 0.662
     - -0.42
     - 0.795
     - +5.43

The pair lowers the magnitude of a3/a1 at five of the six points, most
at 200 mVpp, where the stage without it expands. At 20 mVpp at ff_cold
the bare stage sits at a zero crossing of a3 and the pair leaves
-0.36 V^-2, so there it does not help. VG runs from 123 mV under the
stage source to 666 mV over it at tt (122 mV under to 572 mV over at
ff_cold), and VGC lies 501 mV above VG at tt and 421 mV at ff_cold.

5. Pattern with supply ripple
=============================

`make ripple` runs the 2 mVpp leg of the channel bench with 10 mVpp of
sine ripple on VDD from power-up, at 100 kHz and at 1 MHz, at tt and
ss_hot. It records the bits received of the 32-bit pattern at code 100
and the peak-to-peak of the output envelope over the last 20 us of steady
carrier before the preamble. The run after the converter change used the
circuits of commit 652fece. The run before it used those of commit
3340add, with the converter referred to 0.65 VDD, at tt only and with the
preamble at 80 us, so its envelope was read from 50 to 80 us.

The table gives both runs.

.. list-table::
   :header-rows: 1

   * - Corner, ripple
     - Bits, before
     - Envelope ripple before (mVpp)
     - Bits, after
     - Envelope ripple after (mVpp)
   * - tt, 100 kHz
     - 32
     - 73.2 (22.2 %)
     - 32
     - 6.5 (1.9 %)
   * - tt, 1 MHz
     - 32
     - 57.5 (17.4 %)
     - 32
     - 7.5 (2.2 %)
   * - ss_hot, 100 kHz
     - not run
     - not run
     - 32
     - 10.9 (2.6 %)
   * - ss_hot, 1 MHz
     - not run
     - not run
     - 32
     - 11.1 (2.7 %)

Every run receives the whole pattern. The converter referred to VSS cuts
the envelope ripple at tt by 21 dB at 100 kHz and 18 dB at 1 MHz.

6. Pattern in the chain's own noise
===================================

`make pattern_noise` runs the whole channel, vga_input, vga_stage and hpf
extracted and the other cells as schematics, under the datasheet's
operating conditions. It receives 2 mVpp from power-up, the preamble at
30 us and then the 32-bit pattern 11110000101100111000100110100011. A run
without noise at codes 100 and 111 gives the settled VCTRL and level over
the 5 us before the preamble, and each code's latency from its own DOUT
edges. .noise at that VCTRL (Sparse, devices and both 1 kOhm source
resistors) gives the chain's input-referred density, and seeded noise
shaped as that spectrum from 100 kHz to 100 MHz is added to the
differential source, from four seeds at each code. DOUT is sampled at
the bit centres after the latency read without noise. An idle leg driven
by the same source compares its rms at the chain output with the .noise
integral. The figures are estimates from .noise, and they leave out the
detector's and the slicer's own noise. The rows pattern_noise_code7 and
pattern_noise_code4 ask for no error in the worst seed, and
pattern_noise_rms for the idle leg within 1 dB.

The run below used the circuits of commit 4595208 (the boost switch of
design note 10.1 and the demodulator capacitors of note 10.2). tt and
ss_hot come from the make target, which was stopped after them. ss_cold
and ff_cold, ff, 1.32 V, 85 C (ff_hot_high), ff, 1.08 V, 85 C
(ff_hot_low) and ff, 1.08 V, -40 C (ff_cold_low) ran as separate
`signoff sim` runs of the same bench on the same commit.
ss, 1.32 V, -40 C (ss_cold_high) and ss, 1.32 V, 85 C (ss_hot_high) were
not run. Noise is the density at 6 MHz, the demodulator input's rms from
.noise between 100 kHz and 100 MHz, and the trips those of the
demodulator's DC law at that corner. Bits are the bits received per seed,
and the edge is the nearest DOUT edge to a sampling instant over the four
seeds at code 111.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (mVpp)
     - VCTRL (mV)
     - Noise (nV/rtHz)
     - Demodulator input (mVrms)
     - Trips 100 / 111 (mV)
     - Bits at 111
     - Edge at 111 (ns)
     - Bits at 100
     - Idle leg (dB)
   * - tt
     - 335.1
     - 632.6
     - 30.9
     - 21.0
     - 34.1 / 49.8
     - 32, 32, 32, 32
     - 423
     - 31, 32, 31, 30
     - 0.59
   * - ss_hot
     - 396.9
     - 685.3
     - 35.2
     - 27.8
     - 39.2 / 56.9
     - 32, 32, 32, 32
     - 379
     - 32, 32, 30, 31
     - 0.59
   * - ss_cold
     - 388.2
     - 757.7
     - 29.2
     - 22.8
     - 29.7 / 42.6
     - 32, 32, 32, 32
     - 338
     - 28, 32, 29, 27
     - 0.62
   * - ff_cold
     - 287.4
     - 601.7
     - 25.4
     - 15.0
     - 28.6 / 42.1
     - 30, 31, 31, 30
     - 125
     - 31, 31, 31, 30
     - 0.65
   * - ff_hot_high
     - 342.0
     - 564.4
     - 32.0
     - 22.8
     - 37.5 / 55.8
     - 32, 32, 32, 32
     - 365
     - 30, 32, 30, 29
     - 0.53
   * - ff_hot_low
     - 435.2
     - 563.1
     - 30.5
     - 28.0
     - 36.1 / 53.5
     - 32, 32, 32, 32
     - 307
     - 26, 28, 26, 27
     - 0.52
   * - ff_cold_low
     - 336.5
     - 596.1
     - 25.5
     - 18.0
     - 27.6 / 40.3
     - 32, 32, 32, 31
     - 137
     - 30, 32, 30, 29
     - 0.58

pattern_noise_code7 is missed at ff_cold (2 errors in the worst seed)
and at ff_cold_low (1 error), and met at the other five corners run.
pattern_noise_code4 is missed at every corner run, with 2 to 6 errors in
the worst seed. pattern_noise_rms is met at every corner run, 0.52 to
0.65 dB. The runs without noise receive 32 of 32 bits at both codes at
ss_cold, ff_cold, ff_hot_low and ff_cold_low. The run folders of tt,
ss_hot and ff_hot_high are gone; their rows above were typed from their
logs before, and those logs' figures for the runs without noise were not
kept. At ff_hot_low the run of seed 2 at code 111 stopped on
a timestep too small and the bench ran it again at reltol 8e-4, as it
does for any leg. The count of noise edges that the bench prints per
seed is net of the pattern's own edges, so a one missed whole counts
as -2, as in seed 3 at code 100 at ss_cold.

Before the changes of design notes 10.1 and 10.2 (commit c7d202c), the
run at ff_hot_high regulated at 682.7 mVpp with VCTRL at 588.5 mV and
25.6 nV/rtHz, and received 27 of 32 bits at code 111 and 20 at code 100
in the worst of four seeds.
