# heirloom-gain

IF automatic-gain-control channel with a 1 Mbps ASK demodulator for a
wake-up receiver, in IHP SG13G2 low-voltage devices at 1.2 V. Six
degenerated VGA stages, each with an IM3-cancelling second triode pair in
its degeneration, hold a 6 MHz carrier of 2 to 200 mVpp at a constant
output amplitude. An HPF between stages 3 and 4 blocks the offset of the
first three stages. A ground-referred peak detector and an error amplifier
close the loop, and a double-differential demodulator with a programmable
threshold C[2:0] slices the data to a CMOS output. The whole channel is
built at transistor level and simulated in ngspice.

## 1. Block diagram

The diagram shows the signal path and the loop.

```
          +-------+   +-------+   +-------+   +-----+   +-------+   +-------+   +-------+
INP/INN ->| VGA 1 |-->| VGA 2 |-->| VGA 3 |-->| HPF |-->| VGA 4 |-->| VGA 5 |-->| VGA 6 |--+--> OUTP/OUTN
          +---^---+   +---^---+   +---^---+   +-----+   +---^---+   +---^---+   +---^---+  |
              |  VG, VGC, NB |           |                  |           |           |   +-----+
              +-----------+-----------+---------------------+-----------+-----------+   | HPF |
              |                                                                         +--+--+
          bias_gen <-- VCTRL <-- error_amp <-- VPK <-- peak_det <-----------------------+  |
   (constant-gm core, VCM,          ^                   ^ own carrier gate                 |
    gate drive, precharge)         VREF                 VREF                   ask_demod <-+--> DOUT
                                                                        C[2:0] -->
```

## 2. Results

The CI run of commit f11f9ff (3421 s on eight cores, vga_input, vga_stage
and hpf extracted, the other cells schematics) met at every corner the
maximum gain (56.3 dB worst, ss_hot), bandwidth (14.4 MHz worst), the
regulation window (0.23 dB worst), start-up (28.8 us worst), overshoot
(1.14 dB worst, ff_cold), the 32 bits at every corner and the supply
current (437 uA at tt). Step settling and burst acquisition miss at
ss_hot, and two runs stopped on a timestep too small at the IBIAS pin.
These stand in signoff/pending with their reasons, and its verdict was
SIGNOFF FAIL because their pending rows were not matched as written then.
Held two-tone IM3 at tt was -33.4 dBc (stretch row missed), -19.7 dBc with
the loop closed. The table below is the first circuit's, from the
schematic run of 7ef3690, and is kept until the next whole run.

Every figure below comes from the schematic (xschem netlists of the
leaf cells, with estimated wire loads), simulated by `signoff run
signoff/agc_channel.toml` in the CI run of commit 7ef3690 on a clean
clone. No layout is drawn yet, so no figure comes from an extracted
netlist, and none comes from the model. The corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and
ff_cold (1.32 V, -40 C, bcs). The table gives the worst corner and the
range over the corners.

| Row | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
| Maximum gain at 6 MHz, whole chain | at least 54 dB | 57.605 dB | ss_hot | 57.605 to 67.235 | met on the schematic |
| Upper -3 dB frequency at maximum gain | at least 9 MHz | 21.601 MHz | ss_hot | 21.601 to 25.022 | met on the schematic |
| Spread of the settled output amplitude for 2, 20 and 200 mVpp inputs | at most 3 dB | 0.21783 dB | ss_hot | 0.011144 to 0.21783 | met on the schematic |
| Supply ramp to output regulated within 1 dB, worst of the three inputs | at most 100 us | 60.309 us | ss_hot | 7.3716 to 60.309 | met on the schematic |
| Settling within 1 dB after a 6 dB input step up or down | at most 20 us | 11.296 us | ss_hot | 2.1689 to 11.296 | met on the schematic |
| AGC loop stability: envelope overshoot past its final value after a 6 dB step | at most 1.5 dB | 0.97496 dB | ff_cold | 0.078159 to 0.97496 | met on the schematic |
| Start-up of the self-biased constant-gm core after the supply ramp, fast and slow ramps | at most 5 us | 0.17845 us | ss_hot | 0 to 0.17845 | met on the schematic |
| Phase margin of every VGA stage's common-mode loop | at least 45 deg | 71.18 deg | ff_cold | 71.18 to 77.03 | met on the schematic |
| Differential offset at the third stage's output, 3 sigma, maximum gain | at least -150, at most 150 mV | -126.27 mV | tt, 3sigma of 50 samples | -126.27 to 100.58 | met on the schematic |
| Bits received correctly of a 32-bit pattern at 2 mVpp, typical | at least 32  | 32 | tt | 32 | met on the schematic |
| Bits received correctly of a 32-bit pattern at 2 mVpp | at least 32  | 32 | tt | 32 | met on the schematic |
| Supply current while receiving, bias reference included | at most 1000 uA | 413.58 uA | tt | 413.58 | met on the schematic |
| Model gain at 6 MHz against the transistor chain, worst over the control range | at most 1.5 dB | - | - |  | not measured |
| Self-checking bench failures | at most 0  | - | - |  | not measured |
| Outputs unknown after reset | at most 0  | - | - |  | not measured |
| Routing and DRC violations after the stock OpenROAD flow | at most 0  | - | - |  | not measured |
| Worst setup slack, slow corner, 5% derate | at least 0 ns | - | - |  | not measured |
| Worst hold slack, fast corner, 5% derate | at least 0 ns | - | - |  | not measured |
| Two-tone IM3 at the regulated output | at most -40 dBc | -17.721 dBc | tt | -17.721 | missed on the schematic (stretch) |
| Bit errors at 1 mVpp on the model with input-referred noise | at most 0  | - | - |  | not measured (stretch) |
| Idle receiver to regulated within 1 dB on the ones of a 2 or 200 mVpp alternating burst | at most 40 us | 31.809 us | ss_hot | 19.526 to 31.809 | met on the schematic |
| Settling within 1 dB after a 200 to 100 mVpp step with threshold code 111 | at most 20 us | 5.0574 us | ss_hot | 1.6369 to 5.0574 | met on the schematic |

The channel bench also records the loop time constant after each 6 dB
step, as the time for the error in dB to fall to 1/e. The table lists
them in microseconds for the first and the second step (up then down at
2 and 20 mVpp, down then up at 200 mVpp).

| Corner | 2 mVpp | 20 mVpp | 200 mVpp | Regulated output |
|---|---|---|---|---|
| tt | 3.2 / 3.5 | 2.0 / 2.2 | 2.2 / 2.1 | 428 to 433 mVpp |
| ss_hot | 8.2 / 7.3 | 3.9 / 3.9 | 3.5 / 3.7 | 513 to 526 mVpp |
| ss_cold | 2.7 / 3.3 | 1.8 / 2.2 | 2.4 / 2.0 | 411 to 413 mVpp |
| ff_cold | 1.4 / 1.5 | 1.0 / 1.2 | 1.3 / 1.2 | 364 to 364 mVpp |

At ss_hot the time constant at 2 mVpp (8.2 us) is above the design
target of 8 us, though settling stays within the limit. The regulated
level lies between 364 and 526 mVpp over the corners, not at the design
target of 300 mVpp, because the fast release of the peak detector lowers
the mean of VPK. No specification row bounds the level itself.

The rows marked not measured belong to parts not built yet (the
real-number model, the threshold-search logic and its flow). The last two
rows are the project's own, from the second review of the plan (a burst
into an idle receiver, and a step down at threshold code 111). The rows
that are not met, and every part not built yet, are listed in
signoff/pending with their reasons. The sign-off verdict of the run is
SIGNOFF OPEN, because every failing item stands there. The CI run took
1653 s (about 28 minutes) on eight cores.

## 3. Commands

The main job builds the netlists and the layouts and runs `signoff run`
on every configuration in signoff/:

    make signoff

The test command runs the unit tests of the measurement code and then the
same sign-off run. CI calls it through `.ci/run`:

    make test

`make` alone lists the targets. Three of them are records run outside CI,
whose results are kept in doc/records.rst with the run that made them:
`make crossings` (the short benches at the corners outside the signed-off
four), `make ramps` (the 2 mVpp channel on 10 us and 100 us supply ramps)
and `make im3_compare` (the im3 bench with and without the cancelling
pair).

The project needs these tools on the PATH: ngspice, xschem, Magic,
python3 with numpy and pytest, a Python with the klayout module (taken
from PYTHON_EXE), and the `signoff` command, which judges every row of
the specification and runs DRC, LVS and extraction of the drawn cells. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending with its reason.

## 4. Ports

The channel is the subcircuit agc_channel in spice/agc_channel.spice.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD, VSS   | supply    | 1.08 to 1.32 V |
| INP, INN   | input     | IF input, 2 to 200 mVpp differential, common mode at VCM |
| VREF       | input     | Regulation reference, 0.185 V from the bench through 10 kOhm |
| IBIAS      | input     | 10 uA reference current sunk by the channel |
| C0, C1, C2 | input     | Demodulator threshold code, CMOS, default 100 |
| DOUT       | output    | Demodulated data, CMOS, drives one standard-cell gate |
| OUTP, OUTN | output    | Regulated IF output of stage 6, 50 fF load each |
| VCM        | output    | Common-mode reference of the input source |
| VCTRL      | output    | Gain control voltage, high impedance |

## 5. Layout of the project

The folders hold the following.

| Folder     | Contents |
|------------|----------|
| cells/     | One folder per leaf cell with its xschem schematic and symbol, and for a cell drawn in layout its Magic Tcl script (vga_input, vga_stage, hpf) |
| spice/     | Hand-written levels above the cells: vga_chain and agc_channel |
| benches/   | ngspice decks, one per bench, and the post-processors of the transient benches |
| measure/   | Envelope, settling, bit-decision, spectrum and loop-gain measurements used by the benches |
| signoff/   | The sign-off configurations (the channel, and one per drawn cell), the locked limits, the pending list, and the records configuration used outside CI |
| tests/     | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/       | Design review, design notes, records, the layout plot script and plots |
