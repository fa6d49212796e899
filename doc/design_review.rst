.. ------------------------------------------------------------------
.. design_review.rst
.. Findings against the channel plan and their fixes
.. ------------------------------------------------------------------

==========================
AGC Channel Design Review
==========================

1. Scope
========

The findings below were raised against the plan of the channel, first
by hand calculation from the kit's model cards and then on the first
circuit (R11 to R27). A second reading of the plan and the specification
added three cases (S1 to S3). The review of the drawn channel added R28
to R43 (section 4), and the review of the plan for the idle, the supply and the
threshold search added V1 to V5, with a case it found without showing a
failure listed here as V6. R44 came from a record of the pattern in
the chain's noise. Each row gives the failing case, its
severity, the fix in the circuit, and the run that shows it. Figures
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

3. Review of the first circuit
==============================

The first circuit, with every block as transistors and every binding row
met on the schematic at the four corners, was reviewed by reading its
netlists, benches and measurement code, by plots of its channel and burst
waveforms, by made-up waveforms fed to the measurement code, and by short
runs at tt, ss_hot and the crossing of ff at 1.08 V and 85 C. A second
reading of the revised plan added R24 to R27. The table gives each failing
case, the fix now in the design and the run or row that covers it. Rows
named in the last column are in signoff/agc_channel.toml, and their
figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - With no carrier the integrator runs VCTRL to 1.08 V while the gain
       stops rising near 0.5 V, so a burst after 250 us of idle stays
       clipped for 80 us. The burst bench burst before the windup.
     - high
     - bias_gen clamps VCTRL one way where the converter's reference half
       takes a sixth of its tail, 31 to 33 mV above the 1 dB point of the
       gain at the worst corner. The error amplifier sinks a bounded
       0.5 uA on an over-level above 2.2 VREF. The burst bench bursts from
       power-up, idles 200 us, and judges the second burst only if VCTRL
       moved less than 10 mV in the last 10 us of idle.
     - burst bench, burst_acquire and burst_idle_steady
   * - R12
     - The VCTRL precharge and the hold clear were pulses coupled from VDD,
       which last only on ramps faster than about 4 us.
     - high
     - The precharge starts once the core current, NB and the converter
       current exist, and stops when the converter current reaches the
       onset reference. The hold clear is a POR node pulled up by four
       long PMOS against a 1 uA copy of IB, so it holds while the bias
       current is absent.
     - powerup bench (10 us and 100 us ramps), precharge_ramp_10us,
       precharge_ramp_100us, precharge_level_10us; make ramps for the
       whole channel
   * - R13
     - The converter followed the absolute threshold. At ff, 1.08 V,
       85 C neither 2 nor 200 mVpp was regulated (839 and 1395 mVpp).
     - high
     - The converter is a weak-inversion pair that compares VCTRL with a
       tap at 0.65 VDD of an rppd divider, so the law depends on the
       thermal voltage and ratios. A channel run at that crossing
       regulated with a 1.25 dB window.
     - make crossings; channel bench at the crossing, recorded in
       doc/records.rst
   * - R14
     - With no carrier VPK sat at 0.07 to 0.13 V against VREF 0.185 V,
       because half the standing current stayed and the clamp trickled.
     - high
     - The rectifier is two degenerated pairs whose drain currents are
       subtracted from half copies of the other side, so no standing
       current is left, and the hold is charged through a switch that the
       carrier gate drives.
     - detector bench, detector_floor and detector_boost_idle (50
       samples at ss_hot)
   * - R15
     - The cancelling pair, a series triode pair with its gates at DC, had
       no cubic term of the opposite sign and added compression.
     - high
     - The pair is 2u/2u in series and driven into strong inversion, where
       its compression cancels the expansion of the main triode below
       threshold. A one-stage a3/a1 sweep at the settled points of 2, 20
       and 200 mVpp, at tt and ff_cold, chose it. bias_gen now drives the
       main triode's gate from about 0.12 V under the stage source and
       the pair's gates a PTAT 0.5 V above it (design note 7.19). make
       im3_compare on commit 6b80fb4 gives a worst held IM3 at tt of
       -43.20 dBc with the pair and -28.87 dBc without it (schematics).
     - a3_sweep bench; im3 bench with the gain held; make im3_compare
   * - R16
     - The carrier gate used a fixed 0.5 uA threshold against a copy that
       peaks near 0.78 uA after a 6 dB step down at ff_cold, with about
       16 % copy mismatch.
     - medium
     - Each gate node compares a half copy of one input with the other
       half plus about 1/16 of the held current and 0.25 uA, read by a
       replica-referred NMOS and a PMOS inverter.
     - detector bench, detector_gate (ff_cold and ss_hot)
   * - R17
     - Settling, overshoot and burst acquisition were judged against the
       last 5 us of the window being judged.
     - high
     - Judged against the level before the first step, the same input at
       the end of the run, or the level before the idle. A response must
       hold the 1 dB band for 5 us before its window ends, or no figure is
       printed.
     - unit tests of a ringing, a slow and a clipped response
   * - R18
     - An unsettled start-up window reported its own length, and the
       margin before the pattern was judged by no row.
     - high
     - An unsettled window prints no figure. The margin is a row.
     - unit test of a 120 us acquisition; acquire_margin
   * - R19
     - With VCTRL stuck at its top every loop row passed.
     - high
     - The settled VCTRL of each leg is printed and the span from 2 to
       200 mVpp is a row, on the channel bench and on a short loop bench.
       A planted fault ties the peak detector's readout gate to VSS.
     - vctrl_span, loop_alive, fault vpk_held_low
   * - R20
     - A sign-swapped loop read 245.6 degrees of phase margin.
     - medium
     - A return ratio that is not positive at the lowest frequency is an
       error.
     - unit test with a swapped sign
   * - R21
     - One DOUT sample a bit, so 200 ns of the wrong level in every bit
       still gave 32 correct bits.
     - medium
     - Nine samples across the middle half of each bit. A bit whose
       samples disagree matches nothing.
     - unit test with glitches
   * - R22
     - The bias start-up row needed only NB above 0.15 V at a 200 ns step.
     - medium
     - The fast and slow ramps must agree on NB, NB has its own window,
       and the step is 10 ns.
     - bias bench, bias_startup
   * - R23
     - The leaf schematics were written by a program as a grid of devices
       joined by labels.
     - medium (style)
     - Every leaf cell is drawn in xschem, and each drawn netlist matched
       the generated one device by device once. The generator and its
       device lists are removed.
     - none (no CI check judges a drawing)
   * - R24
     - A boost threshold set by a thermal-voltage current ratio cannot
       both stay off on a 6 dB step down at -40 C and engage on the idle
       error at 85 C.
     - high
     - The up-boost compares VPK with 0.12 VREF from an rppd divider.
     - detector_boost_step (ss_cold and ff_cold), detector_boost_idle
       (ss_hot)
   * - R25
     - Triodes gated from the stage inputs compress in strong inversion
       and set a gain floor above what 200 mVpp needs at ff_cold.
     - high
     - Not used. The element was chosen by the one-stage sweep, and its
       sign measured at each point.
     - a3_sweep bench, design notes
   * - R26
     - With the loop closed the peak detector follows the tones' beat, so
       the two-tone figure is the loop's cross-modulation.
     - medium
     - The im3 row is judged with VCTRL held at the settled value, and the
       loop-closed figure is printed beside it.
     - im3 bench, im3_dbc and im3_loop_dbc
   * - R27
     - The new benches add 25 to 30 % of whole-channel transient to a
       28-minute CI.
     - medium
     - Single-leg decks for mismatch and ramps, the ramps of the whole
       channel as a make target, and each leg of a whole-channel bench in
       its own ngspice run.
     - CI time and the CPU time of each bench in the README

4. Review of the drawn channel and of the revised plan
======================================================

The drawn channel, with vga_input, vga_stage and hpf extracted, was
reviewed in three parts, and the plan revised after it was read again
(Design Review of the AGC Channel Plan, sections 5 and 6). The table
gives each finding with its fix and the run or row that covers it. Rows
marked open are listed in signoff/pending or belong to the VGA stage's
next work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The converter's reference was an rppd divider at 0.65 VDD, so 10 mV
       more VDD moved the chain gain by -0.7 to -2.8 dB with VCTRL held.
     - high
     - VZ is the gate of a replica of the reference half on the core's
       I R, referred to VSS as VCTRL is, and the core has cascodes
       against the supply (design notes 7.21 to 7.24).
     - supply bench, supply_gain_shift (at most 0.25 dB at every corner);
       make ripple, doc/records.rst
   * - R29
     - The idle receiver regulates on its own noise, and the idle rows
       were judged in noise-free transients.
     - high
     - Open. The idle is now judged with seeded noise from .noise (V5),
       which shows DOUT high and VPK off its no-carrier state at every
       corner. The levers were measured by .noise (design note 9.1), and
       none is yet in the circuit.
     - idle_noise bench, idle_dout_low and idle_vpk_low (signoff/pending)
   * - R30
     - The IM3 cancellation was credited to a device that barely
       conducts at the regulated levels.
     - high
     - Open, with the VGA stage's own work.
     - im3 bench
   * - R31
     - The peak_det, demodulator and converter tails were 8 mV under to
       14 mV over vdsat at ss_cold with no signal.
     - medium
     - The peak_det and ask_demod IB families use 2 um fingers and their
       inputs are larger (design note 7.26), and the converter tail has
       67 mV at ss_cold after the change of R28. The error amplifier's
       boost switch sits below its sink MUI, which keeps MUI out of
       triode.
     - bias bench, tail_margin at every corner; the VGA stage tails are
       not in that deck
   * - R32
     - The burst idle was judged by a drift of two 1 us means, so a
       climbing VCTRL or a limit cycle passed.
     - high
     - The judged burst starts from the DC operating point, a transient
       operating point fails the run, the reference is a leg powered up
       into the same burst, and the peak-to-peak of VCTRL and VPK over
       the last 10 us of idle is a row (at most 1 mV).
     - burst bench, burst_idle_steady; unit test with VCTRL climbing at
       1 mV/us
   * - R33
     - Nine instants per bit missed a 40 ns glitch.
     - medium
     - Each bit is decided from every simulated point of its middle half.
     - unit test with a 20 ns glitch between the old instants
   * - R34
     - Each step was watched for 25 us, so a late excursion passed.
     - high
     - Every step is watched for 45 us and judged over its whole window.
     - channel bench; unit test with a step that leaves the band 26 to
       47 us after it
   * - R35
     - A precharge that never fired, or a current that never crossed
       zero, still printed a passing figure.
     - high
     - Those figures are not printed when their event is missing, and
       vctrl_pre_100_mv has a row.
     - powerup and detector benches, precharge_level_100us; unit tests
       with a precharge that never fires and a current that never
       crosses zero
   * - R36
     - loop_alive passed a range lost at one end.
     - medium
     - The loop bench prints each leg's settled output, and their spread
       is a row (at most 3 dB). The crossings have not been run again.
     - loop bench, loop_window; unit test with 200 mVpp at the gain floor
   * - R37 to R39, R41, R42
     - Layout symmetry, shielding and matching of the VGA stages and the
       hpf, and the noise cost of the PMOS loads.
     - medium to low
     - Open, with the VGA stage's own work.
     - none yet
   * - R40
     - The hpf bench loaded the filter with source followers.
     - medium
     - The filter drives vga_stage, loaded by a second vga_stage.
     - hpf bench, hpf_loss at every corner
   * - R43
     - CI exceeded its 30-minute aim.
     - medium
     - The burst starts from the operating point, and the channel
       preamble and the steps of the 20 and 200 mVpp legs start earlier.
       The aim is not yet met (README).
     - CI time in the README
   * - V1
     - The idle gain and the maximum gain are one number, so the idle
       output noise stays near the demodulator's trip.
     - high
     - Open. The clamp is not yet referred to a gain replica, and the
       new reference of R28 raised the idle gain to 61 to 65 dB (design
       note 7.25).
     - idle_noise bench, noise at the detector against the code-100 trip
   * - V4
     - A constant share in the core's current would cost the hot maximum
       gain.
     - medium
     - The VGA's current stays PTAT, and the tails were resized instead
       (R31).
     - gain bench, max_gain at every corner; bias bench, tail_margin
   * - V5
     - The quiet bench has no chain, so noise placed in it tests nothing.
     - medium
     - A deck holds the chain, the detector filter, peak_det and ask_demod
       at the idle VCTRL with noise shaped as the .noise input spectrum
       from fixed seeds (ten at tt, three at every other corner), and
       fails unless its rms is within 1 dB of the .noise integral.
     - idle_noise bench, idle_noise_rms, and the planted half-size source
   * - V2
     - Idle noise keeps the detector out of its no-carrier state, so a
       search that waits a fixed count for VCTRL and a burst judged from
       the noise-free operating point assume a state that noise removes.
     - high
     - The search's wait is sized from the slowest climb of VCTRL to its
       idle level that the model shows with the chain's noise from
       .noise at any corner, with a margin (README). The idle in noise is
       printed by the model and model_noise benches. The circuit still
       regulates on its own noise at idle (design note 8.4).
     - model bench, idle_climb_us at every corner; logic bench, climbing
       case
   * - V3
     - A two-flop synchroniser samples DOUT once a clock, so noise pulses
       of 100 ns pass as quiet in most windows.
     - high
     - DOUT sets the catch flop asynchronously, the catch is cleared at
       each window's start and read through the synchroniser after the
       window's last edge.
     - logic bench, pulses case (50 ns pulses between clock edges), and
       the planted fault that samples DOUT with the clock
   * - R44
     - At ff, 1.32 V, 85 C a leaking boost switch held 683 mVpp, and
       the pattern failed in noise.
     - high
     - Switch below its source, 1 pF demodulator node, code 111. ff_cold
       and ff, 1.08 V, -40 C still miss (notes 10.1 to 10.3).
     - make pattern_noise
   * - V6
     - Codes 110 and 111, which a search in noise chooses, receive no
       pattern on transistors in any bench.
     - medium
     - A row receives the 2 mVpp pattern at code 111 at tt.
     - pattern_top bench, ask_top_code
