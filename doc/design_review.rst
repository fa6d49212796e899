.. ------------------------------------------------------------------
.. design_review.rst
.. Findings against the channel plan and their fixes
.. ------------------------------------------------------------------

==========================
AGC Channel Design Review
==========================

1. Scope
========

The plan of the channel was reviewed before any design work by reviewers
who had no part in it, working by hand calculation from the kit's model
cards. A second reading of the plan and the specification added three
cases (S1 to S3). Each row below gives the failing case, its severity,
the fix built into the first circuit, and the run that shows it. Figures
named in the last column are in the README's results table, from the
schematic run named there.

2. Findings
===========

The table lists every finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 6 dB step up leaves a held peak that droops at a few mV/us, so
       the integrator winds the gain down and settling takes 29 to 36 us.
     - high
     - The peak detector releases with a time constant of about 2 us
       while a carrier is present and droops slowly only while none is.
     - channel bench, settle_us and overshoot_db, steps at 2, 20 and
       200 mVpp at every corner. The fast release is now about 0.5 us,
       because a 2 us release let the loop undershoot by 5 dB at 200 mVpp
   * - R2
     - The gain in dB is compressive in VCTRL, so the loop time constant
       spans 1.3 to 14 us over the input range.
     - high
     - The gate drive in bias_gen feeds a weak-inversion current from
       VCTRL into diodes on a replica of the stage source node, so the
       triode overdrive grows exponentially with VCTRL. The slope in the
       regulation range now spans about 130 to 460 dB/V at tt instead of
       40 to 450 dB/V, and the measured loop time constants are listed
       in the README.
     - channel bench, tau figures after each step at 2, 20 and 200 mVpp
   * - R3
     - Maximum gain falls 2 to 3 dB a stage at ss_hot with a fixed tail
       current and a weak triode.
     - high
     - Tails from a constant-gm core on rppd, so gm Rd is a ratio of
       rppd, with its own start-up circuit. The triode is sized for Gs
       of at least 4 gm at the error amplifier's top rail.
     - gain bench at every corner, bias bench, offset bench at tt
   * - R4
     - A detector referred to VCM moves the set point with the NMOS
       threshold, so VCTRL pins low at ss_cold.
     - high
     - VPK is a rectified differential current read across rppd to VSS.
       VCM is a port.
     - channel bench at ss_cold and ss_hot, regulation_window
   * - R5
     - VCTRL starts at 0 V and the chain has no gain for 33 to 51 us, so
       acquisition misses the pattern and the startup limit.
     - high
     - VCTRL is precharged through a one-way device to a replica of the
       triode onset, and the error amplifier has a slew boost for large
       errors. The pattern starts at least 20 us after the worst
       acquisition.
     - channel bench, startup_us, acquire_margin_us and bits_correct
   * - R6
     - HPF loss driven from about 20 kOhm into the next stage costs over
       1 dB, and the detector branch another 0.6 dB.
     - medium
     - The chain HPF corner sits at 100 to 250 kHz with its series
       capacitor over ten times the next input, and the detector inputs
       load stage 6 by under 50 fF.
     - gain bench at every corner
   * - R7
     - At ss_hot with wcs rppd the chain falls to 9.4 to 10 MHz before
       extracted wiring.
     - medium
     - Stage poles budgeted at wcs and 85 C with no bootstrapping, and
       extra gain taken from gm rather than Rd.
     - gain bench, f3db_mhz at every corner
   * - R8
     - The threshold search wraps from 111 to 000, has no result when no
       code is quiet, and picks too low a code on a noise-free model.
     - medium
     - The search saturates at 111 with a flag, waits for VCTRL, and is
       checked on the model with seeded noise.
     - not built yet (listed as pending)
   * - R9
     - Separate window, step and ask benches take about 45 minutes on
       two cores.
     - medium
     - One channel bench runs three power-ups with the steps and the
       pattern, about 170 us each, in one transient.
     - CI time in the README
   * - R10
     - Stage 1 input noise is about 23 nV/rtHz, not 15 nV/rtHz.
     - low
     - The budget is 25 nV/rtHz and the 1 mVpp stretch row uses the
       figure from .noise.
     - model_noise bench (not built yet)
   * - S1
     - A burst into an idle receiver at 58 dB clips stage 6 and charges
       VPK far above VREF. The gain is cut during zeros too, the output
       falls below the carrier gate, and VPK only droops, so the gain
       sits at its floor for 50 to 100 us.
     - high
     - The peak detector releases fast whenever VPK is above 1.2 VREF,
       whatever the carrier gate says.
     - burst bench, burst_acquire (a project row with a 40 us limit)
   * - S2
     - With the release gate taken from the demodulator, a code that
       slices high turns a 6 dB step down into a slow droop and 29 us of
       settling.
     - high
     - Carrier presence comes from the peak detector's own comparator
       with a fixed threshold near 30 % of the regulated amplitude.
     - burst bench, step_down_top_code at code 111 (a project row, met
       at every corner)
   * - S3
     - The threshold search calls a code quiet when DOUT has no edges, so
       a DOUT stuck high at the lowest codes is accepted.
     - high
     - A code is quiet only when DOUT stays low for the whole window.
       Bench cases with the lowest codes, and with all codes, holding
       DOUT high.
     - not built yet (listed as pending with the rule)
