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

The figures below come from `signoff run signoff/agc_channel.toml` in the
CI run of commit 45ca71c on a clean clone. vga_input, vga_stage and hpf
enter every bench as their extracted layouts; bias_gen, peak_det,
error_amp and ask_demod are schematics (xschem netlists), so the report
calls each row met or missed on the schematic. No figure comes from the
model, which is not built yet. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold
(1.32 V, -40 C, bcs). The table gives the worst figure, where it fell,
and the range over the corners or samples.

| Row | Limit | Worst | At | Range | Status |
|---|---|---|---|---|---|
| Maximum gain at 6 MHz, whole chain | at least 54 dB | 58.16 dB | ss_cold | 58.16 to 66.86 | met |
| Upper -3 dB frequency at maximum gain | at least 9 MHz | 13.81 MHz | ss_cold | 13.81 to 16.14 | met |
| Spread of the settled output for 2, 20 and 200 mVpp | at most 3 dB | 0.170 dB | ss_hot | 0.056 to 0.170 | met |
| Supply ramp to output regulated within 1 dB | at most 100 us | 16.4 us | ss_hot | 12.7 to 16.4 | met |
| Settling within 1 dB after a 6 dB step | at most 20 us | 11.0 us | ss_hot | 4.36 to 11.0 | met |
| Envelope overshoot after a 6 dB step | at most 1.5 dB | 0.133 dB | ff_cold | 0.005 to 0.133 | met |
| Start-up of the constant-gm core | at most 5 us | 0.29 us | ss_hot | 0 to 0.29 | met |
| Phase margin of every stage's common-mode loop | at least 45 deg | 81.7 deg | ss_cold | 81.7 to 87.4 | met |
| Stage 3 output offset, 3 sigma of 50 samples | within 150 mV | 116.7 mV | tt | -106.6 to 116.7 | met |
| Bits of the 32-bit pattern at 2 mVpp, typical | 32 | 32 | tt | 32 | met |
| Bits of the 32-bit pattern at 2 mVpp, every corner | 32 | 32 | every corner | 32 | met |
| Supply current while receiving | at most 1000 uA | 442.9 uA | tt | 442.9 | met |
| Two-tone IM3, gain held (stretch) | at most -40 dBc | -44.0 dBc | tt | -59.3 to -44.0 over the legs | met |
| Burst into an idle receiver, 2 or 200 mVpp | at most 40 us | 31.2 us | ss_cold, 200 mVpp | 6.27 to 31.2 | met |
| Step down at threshold code 111 | at most 20 us | 11.0 us | ss_hot | 4.36 to 11.0 | met |
| Worst acquisition to the start of the pattern | at least 0 us | 71.6 us | ss_hot | 71.6 to 75.3 | met |
| Span of the settled VCTRL, 2 to 200 mVpp | at least 50 mV | 130.4 mV | ss_cold | 130.4 to 160.4 | met |
| Short two-leg loop run, VCTRL span (tt only) | at least 50 mV | 160.4 mV | tt | 160.4 | met |
| Drift of VCTRL in the last 10 us of idle | at most 10 mV | 0.068 mV | ss_hot | 0.002 to 0.068 | met |
| DOUT high with no input at code 100, 30 samples | 0 ns | 0 ns | tt | 0 | met |
| Pattern at 2 mVpp under mismatch, 3 samples | 32 | 32 | tt | 32 | met |
| Precharge released after a 10 us ramp | at most 8 us | 1.85 us | ss_cold | 0.99 to 1.85 | met |
| Precharge released after a 100 us ramp | at most 8 us | 0 us | every corner | 0 | met |
| VCTRL at the precharge release, 10 us ramp | at least 300 mV | 398.2 mV | ss_hot | 398.2 to 671.0 | met |
| Detector floor against VREF, 50 samples at ss_hot | at least 170 mV | 172.6 mV | ss_hot sample 19 | 172.6 to 195.1 | met |
| Upward boost engaged with no carrier, 50 samples | 1 | 1 | ss_hot | 1 | met |
| Carrier gate open after a 6 dB step down, 20 samples | 1 | 1 | ss_hot, ff_cold | 1 | met |
| Upward boost engaged by a 6 dB step down, 20 samples | 0 | 0 | ss_cold, ff_cold | 0 | met |

The rows of the real-number model, the threshold-search logic and its
flow are not measured, as those parts are not built, and they stand in
signoff/pending with every part not built. That run ended SIGNOFF OPEN
(exit 0) in 2609 s on eight cores, against the aim of 30 minutes: the
spec group took 2368 s and the two planted faults 211 s, both caught.
vga_input, vga_stage and hpf each ended SIGNOFF PASS in their own
configurations. Every simulation but the detector deck's used the KLU
solver (design note 5.9), and no leg stopped on a timestep too small.
The CI run of d2b8593, with the Sparse solver everywhere, gave the same
figures to the digits shown here except the spread (0.172 dB), IM3
(-44.5 dBc), the burst (31.1 us) and the first time constant at ss_hot
at 2 mVpp (4.2 us), and took 3560 s, three legs there running a second
time after such a stop (design note 7.20).

The channel bench also prints the settled output and the loop time
constant after each 6 dB step (the time for the error in dB to fall to
1/e), in microseconds for the first and the second step (up then down at
2 and 20 mVpp, down then up at 200 mVpp), from the same run.

| Corner | 2 mVpp | 20 mVpp | 200 mVpp | Regulated output |
|---|---|---|---|---|
| tt | 2.0 / 2.5 | 2.5 / 3.5 | 6.1 / 5.0 | 330 to 336 mVpp |
| ss_hot | 4.1 / 4.9 | 3.0 / 4.0 | 7.5 / 5.5 | 405 to 413 mVpp |
| ss_cold | 2.9 / 2.9 | 2.7 / 3.1 | 4.4 / 4.1 | 382 to 384 mVpp |
| ff_cold | 1.2 / 1.4 | 2.5 / 3.0 | 3.3 / 3.0 | 278 to 280 mVpp |

The level spreads 3.4 dB over the corners against the plan's 1.5 dB. With
the gain held at each leg's settled VCTRL the two-tone IM3 at tt is
-48.8, -59.3 and -44.0 dBc at 2, 20 and 200 mVpp, and -21.8, -19.2 and
-30.2 dBc with the loop closed, where the loop follows the tones' beat.
`make im3_compare` (AGC Channel Records, section 3) gives the held figure
with and without the cancelling pair.

The table below gives, for each bench of that run, the number of ngspice
runs and their wall time, read from the file times of the run folders
and summed; signoff itself reports only a time per group. The channel,
im3, burst and loop benches run their three or two legs as parallel
ngspice runs in one folder, beside signoff's own parallel runs, so the
machine was loaded beyond its eight cores and each wall time is longer
than the run's CPU time. The a3_sweep bench, which no row uses, is not
run in CI.

| Bench | Runs | Wall time summed | Longest run |
|---|---|---|---|
| burst | 4 | 5562 s | 1969 s |
| channel | 4 | 5229 s | 1323 s |
| detector | 90 | 3870 s | 57 s |
| pattern | 3 | 1373 s | 470 s |
| bias | 4 | 1002 s | 257 s |
| im3 | 1 | 856 s | 856 s |
| offset | 50 | 255 s | 6 s |
| loop | 1 | 213 s | 213 s |
| quiet | 30 | 180 s | 9 s |
| powerup | 4 | 131 s | 35 s |
| gain | 4 | 89 s | 36 s |
| cmfb | 4 | 24 s | 6 s |

## 3. Commands

The main job builds the netlists and the layouts and runs `signoff run`
on the channel configuration and on one for each cell drawn in layout:

    make signoff

The test command runs the unit tests of the measurement code and then the
same sign-off run. CI calls it through `.ci/run`:

    make test

`make` alone lists the targets. Four of them are records run outside CI,
whose results are kept in doc/records.rst with the run that made them:
`make crossings` (the short benches at the corners outside the signed-off
four), `make ramps` (the 2 mVpp channel on 10 us and 100 us supply ramps),
`make a3_sweep` (one VGA stage's a3/a1 along the gate-drive law, with and
without the cancelling pair) and `make im3_compare` (the im3 bench with
and without the cancelling pair).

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
