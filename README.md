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
CI run of commit 54e78f9 on a clean clone. vga_input, vga_stage and hpf
enter every bench as their extracted layouts; bias_gen, peak_det,
error_amp and ask_demod are schematics (xschem netlists), so the report
calls each row met or missed on the schematic. No figure comes from the
model, which is not built yet. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold
(1.32 V, -40 C, bcs). The table gives the worst figure, where it fell,
and the range over the corners or samples.

| Row | Limit | Worst | At | Range | Status |
|---|---|---|---|---|---|
| Maximum gain at 6 MHz, whole chain | at least 54 dB | 56.22 dB | ss_hot | 56.22 to 64.59 | met |
| Upper -3 dB frequency at maximum gain | at least 9 MHz | 13.82 MHz | ss_cold | 13.82 to 16.24 | met |
| Spread of the settled output for 2, 20 and 200 mVpp | at most 3 dB | 0.242 dB | ff_cold | 0.152 to 0.242 | met |
| Supply ramp to output regulated within 1 dB | at most 100 us | 21.5 us | ss_hot | 11.4 to 21.5 | met |
| Settling within 1 dB after a 6 dB step | at most 20 us | 15.1 us | ss_hot | 2.78 to 15.1 | met |
| Envelope overshoot after a 6 dB step | at most 1.5 dB | 1.36 dB | ff_cold | 0.007 to 1.36 | met |
| Start-up of the constant-gm core | at most 5 us | 0.21 us | ss_hot | 0 to 0.21 | met |
| Phase margin of every stage's common-mode loop | at least 45 deg | 81.8 deg | ff_cold | 81.8 to 87.9 | met |
| Stage 3 output offset, 3 sigma of 50 samples | within 150 mV | 108.2 mV | tt | -96.0 to 108.2 | met |
| Bits of the 32-bit pattern at 2 mVpp, typical | 32 | 32 | tt | 32 | met |
| Bits of the 32-bit pattern at 2 mVpp, every corner | 32 | 32 | every corner | 32 | met |
| Supply current while receiving | at most 1000 uA | 437.9 uA | tt | 437.9 | met |
| Two-tone IM3, gain held (stretch) | at most -40 dBc | -28.9 dBc | tt | -46.2 to -28.9 over the legs | missed |
| Burst into an idle receiver, 2 or 200 mVpp | at most 40 us | no figure | ss_hot 2 mVpp, ff_cold 200 mVpp | 7.4 to 32.6 elsewhere | not measured (unsettled) |
| Step down at threshold code 111 | at most 20 us | 6.26 us | ss_hot | 1.78 to 6.26 | met |
| Worst acquisition to the start of the pattern | at least 0 us | 66.5 us | ss_hot | 66.5 to 76.6 | met |
| Span of the settled VCTRL, 2 to 200 mVpp | at least 50 mV | 81.9 mV | ff_cold | 81.9 to 190.1 | met |
| Short two-leg loop run, VCTRL span | at least 50 mV | 81.9 mV | ff_cold | 81.9 to 188.9 | met |
| Drift of VCTRL in the last 10 us of idle | at most 10 mV | 0.071 mV | ss_hot | 0.002 to 0.071 | met |
| DOUT high with no input at code 100, 30 samples | 0 ns | 0 ns | tt | 0 | met |
| Pattern at 2 mVpp under mismatch, 3 samples | 32 | 32 | tt | 32 | met |
| Precharge released after a 10 us ramp | at most 8 us | 1.81 us | ss_cold | 0.99 to 1.81 | met |
| Precharge released after a 100 us ramp | at most 8 us | 0 us | every corner | 0 | met |
| VCTRL at the precharge release, 10 us ramp | at least 300 mV | 399.4 mV | ss_hot | 399.4 to 671.2 | met |
| Detector floor against VREF, 50 samples at ss_hot | at least 170 mV | 174.3 mV | ss_hot sample 36 | 174.3 to 194.0 | met |
| Upward boost engaged with no carrier, 50 samples | 1 | 1 | ss_hot | 1 | met |
| Carrier gate open after a 6 dB step down, 20 samples | 1 | 1 | ss_hot, ff_cold | 1 | met |
| Upward boost engaged by a 6 dB step down, 20 samples | 0 | 0 | ss_cold, ff_cold | 0 | met |

The rows of the real-number model, the threshold-search logic and its
flow are not measured, as those parts are not built. The burst row has no
figure: the 2 mVpp burst at ss_hot was still 1.10 dB from its reference
when the window ended, and the 200 mVpp burst at ff_cold had held the
1 dB band for only 3.4 us when it ended. Three recorded attempts have not
closed that row (design notes 7.12, 7.15 and 7.17), and it stands in
signoff/pending with the IM3 stretch row and every part not built.
That run ended SIGNOFF OPEN (exit 0) in about 3315 s on eight cores,
against the aim of 30 minutes: the spec group took 2451 s and the two
planted faults 840 s, both caught. vga_input, vga_stage and hpf each
ended SIGNOFF PASS in their own configurations.

The channel bench also prints the settled output and the loop time
constant after each 6 dB step (the time for the error in dB to fall to
1/e), in microseconds for the first and the second step (up then down at
2 and 20 mVpp, down then up at 200 mVpp), from the same run.

| Corner | 2 mVpp | 20 mVpp | 200 mVpp | Regulated output |
|---|---|---|---|---|
| tt | 3.3 / 3.9 | 2.1 / 2.6 | 2.5 / 2.2 | 333 to 340 mVpp |
| ss_hot | 7.7 / 8.8 | 3.9 / 4.6 | 4.2 / 3.7 | 411 to 420 mVpp |
| ss_cold | 4.0 / 3.9 | 2.4 / 2.5 | 2.6 / 2.7 | 383 to 390 mVpp |
| ff_cold | 1.4 / 1.7 | 1.1 / 1.3 | 1.4 / 1.3 | 279 to 287 mVpp |

The level spreads 3.5 dB over the corners against the plan's 1.5 dB, and
the time constant at ff_cold lies under the plan's 2 us, which is where
the overshoot comes from. With the gain held at each leg's settled VCTRL
the two-tone IM3 at tt is -46.2, -45.0 and -28.9 dBc at 2, 20 and
200 mVpp, and -27.3, -20.5 and -17.1 dBc with the loop closed, where the
loop follows the tones' beat. `make im3_compare` (AGC Channel Records, section 3) shows
that with the present gate drive the cancelling pair does not improve
the held figure.

The table below gives, for each bench of that run, the number of ngspice
runs and their wall time, read from the file times of the run folders
and summed; signoff itself reports only a time per group. The channel and
burst benches run their three and two legs as parallel ngspice runs in
one folder, so their CPU time is up to three and two times the wall time
given.

| Bench | Runs | Wall time summed | Longest run |
|---|---|---|---|
| channel | 4 | 5599 s | 1433 s |
| burst | 4 | 4777 s | 1358 s |
| detector | 90 | 3026 s | 45 s |
| loop | 4 | 2181 s | 551 s |
| pattern | 3 | 956 s | 331 s |
| im3 | 1 | 935 s | 935 s |
| offset | 50 | 812 s | 126 s |
| bias | 4 | 668 s | 172 s |
| gain | 4 | 266 s | 86 s |
| quiet | 30 | 141 s | 7 s |
| powerup | 4 | 81 s | 21 s |
| cmfb | 4 | 24 s | 7 s |

## 3. Commands

The main job builds the netlists and the layouts and runs `signoff run`
on the channel configuration and on one for each cell drawn in layout:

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
