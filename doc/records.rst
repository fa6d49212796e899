.. ------------------------------------------------------------------
.. records.rst
.. Runs kept outside CI, with their results
.. ------------------------------------------------------------------

======================
AGC Channel Records
======================

The runs below are too long for CI or lie outside the four signed-off
corners. Each names the make target and the commit it ran on. In every
run vga_input, vga_stage and hpf are the extracted layouts and the other
cells are schematics.

1. Crossings
============

`make crossings` runs the short benches at four corners that pair the
ranges of the specification the other way round. It ran once, on commit
628a207, before the 50 fF on the carrier-gate enable and the decoupled
reference pin of the benches, neither of which these benches see. It has
not been rerun since the regulated level was brought near 300 mVpp and
the demodulator's kick got its series resistor, which the detector,
quiet and loop benches do see. A rerun on commit 55f3a56 was stopped
after the gain, cmfb and bias benches so as not to slow the CI run beside
it, and its figures are not used here. The corners are the following.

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

The table gives each row's worst figure over the four crossings. Rows
with mismatch samples (offset, detector, quiet) were left out by the
target's --samples 0, and the loop bench was stopped before it finished,
so it gave no figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Range
   * - max_gain
     - at least 54 dB
     - 54.09 dB
     - ss_bcs
     - 54.09 to 66.23 dB
   * - bandwidth
     - at least 9 MHz
     - 13.94 MHz
     - ff_wcs
     - 13.94 to 17.66 MHz
   * - bias_startup
     - at most 5 us
     - 0.26 us
     - ff_hot_low
     - 0 to 0.26 us
   * - cmfb_phase_margin
     - at least 45 deg
     - 81.99 deg
     - ss_cold_high
     - 81.99 to 88.84 deg
   * - precharge_ramp_10us
     - at most 8 us
     - 1.49 us
     - ss_bcs
     - 1.05 to 1.49 us
   * - precharge_ramp_100us
     - at most 8 us
     - 0 us
     - every crossing
     - 0 us
   * - precharge_level_10us
     - at least 300 mV
     - 396.6 mV
     - ss_bcs
     - 396.6 to 692.6 mV

Maximum gain at ss_bcs keeps only 0.09 dB over its limit. The whole
channel bench was run at ff_hot_low once while bias_gen was redesigned
(before the new peak detector): it regulated 2, 20 and 200 mVpp within a
1.25 dB window, where the first circuit spread 4.4 dB.

2. Whole channel on slow supply ramps
=====================================

`make ramps` runs the 2 mVpp channel on 10 us and 100 us supply ramps at
tt and ss_hot and judges acquisition from the end of each ramp against
the startup limit. It has not been run yet. The level-decided precharge
and hold clear that it exercises are shown on every corner by the
powerup block bench in CI.

3. IM3 with and without the cancelling pair
===========================================

`make im3_compare` runs the im3 bench at tt on the schematics of the
product and of a copy without the cancelling pair. It has not been run on
the present circuit. While the pair was designed, with the gate drive of
the stage taken from bench sources that follow the law of design note
7.9, the held IM3 at tt was -41.6 dBc with the pair and -26.0 dBc
without it (worst of 2, 20 and 200 mVpp). Those bench sources are not
part of the channel, so the figures describe the law, not the product.
