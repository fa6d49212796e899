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
CI run of commit 55f3a56 on a clean clone. vga_input, vga_stage and hpf
enter every bench as their extracted layouts; bias_gen, peak_det,
error_amp and ask_demod are schematics (xschem netlists), so the report
calls each row met or missed on the schematic. No figure comes from the
model, which is not built yet. The corners are tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold
(1.32 V, -40 C, bcs). The table gives the worst figure, where it fell,
and the range over the corners or samples.

| Row | Limit | Worst | At | Range | Status |
|---|---|---|---|---|---|
| Maximum gain at 6 MHz, whole chain | at least 54 dB | 56.25 dB | ss_hot | 56.25 to 64.61 | met |
| Upper -3 dB frequency at maximum gain | at least 9 MHz | 14.23 MHz | ss_cold | 14.23 to 16.63 | met |
| Spread of the settled output for 2, 20 and 200 mVpp | at most 3 dB | 0.244 dB | ff_cold | 0.150 to 0.244 | met |
| Supply ramp to output regulated within 1 dB | at most 100 us | 21.4 us | ss_hot | 11.2 to 21.4 | met |
| Settling within 1 dB after a 6 dB step | at most 20 us | 15.05 us | ss_hot | 2.77 to 15.05 | met |
| Envelope overshoot after a 6 dB step | at most 1.5 dB | 1.33 dB | ff_cold | 0.010 to 1.33 | met |
| Start-up of the constant-gm core | at most 5 us | 0.21 us | ss_hot | 0 to 0.21 | met |
| Phase margin of every stage's common-mode loop | at least 45 deg | 81.8 deg | ff_cold | 81.8 to 87.9 | met |
| Stage 3 output offset, 3 sigma of 50 samples | within 150 mV | 108.2 mV | tt | -96.0 to 108.2 | met |
| Bits of the 32-bit pattern at 2 mVpp, typical | 32 | 32 | tt | 32 | met |
| Bits of the 32-bit pattern at 2 mVpp, every corner | 32 | 32 | every corner | 32 | met |
| Supply current while receiving | at most 1000 uA | 436.8 uA | tt | 436.8 | met |
| Two-tone IM3, gain held (stretch) | at most -40 dBc | -28.9 dBc | tt | -46.0 to -28.9 over the legs | missed |
| Burst into an idle receiver, 2 or 200 mVpp | at most 40 us | no figure | ss_hot, 2 mVpp | 14.3 to 34.7 elsewhere | not measured (unsettled) |
| Step down at threshold code 111 | at most 20 us | 6.28 us | ss_hot | 1.78 to 6.28 | met |
| Worst acquisition to the start of the pattern | at least 0 us | 66.6 us | ss_hot | 66.6 to 76.8 | met |
| Span of the settled VCTRL, 2 to 200 mVpp | at least 50 mV | 81.8 mV | ff_cold | 81.8 to 189.5 | met |
| Short two-leg loop run, VCTRL span | at least 50 mV | 81.8 mV | ff_cold | 81.8 to 188.3 | met |
| Drift of VCTRL in the last 10 us of idle | at most 10 mV | 0.071 mV | ss_hot | 0.002 to 0.071 | met |
| DOUT high with no input at code 100, 30 samples | 0 ns | 12000 ns | tt sample 4 | 0 to 12000 | missed |
| Pattern at 2 mVpp under mismatch, 3 samples | 32 | 32 | tt | 32 | met |
| Precharge released after a 10 us ramp | at most 8 us | 1.81 us | ss_cold | 0.99 to 1.81 | met |
| Precharge released after a 100 us ramp | at most 8 us | 0 us | every corner | 0 | met |
| VCTRL at the precharge release, 10 us ramp | at least 300 mV | 399.4 mV | ss_hot | 399.4 to 671.2 | met |
| Detector floor against VREF, 50 samples at ss_hot | at least 170 mV | no figure | ss_hot sample 2 | | not measured |
| Upward boost engaged with no carrier, 50 samples | 1 | no figure | ss_hot sample 2 | | not measured |
| Carrier gate open after a 6 dB step down, 20 samples | 1 | no figure | ss_hot sample 2 | | not measured |
| Upward boost engaged by a 6 dB step down, 20 samples | 0 | 0 | ss_cold, ff_cold | 0 | met |

The rows of the real-number model, the threshold-search logic and its
flow are not measured, as those parts are not built. The burst row has no
figure at ss_hot because the 2 mVpp burst was still 1.00 dB from its
reference when the window ended. One detector sample at ss_hot stopped on
a timestep too small as the carrier ended, so the three rows that share
that run have no figure. Every unmet row and every part not built stands
in signoff/pending with its reason. That run ended SIGNOFF FAIL, because
the demodulator row and the stopped detector sample were not yet listed.
The CI run of 13d7f73, which added them to signoff/pending and changed
nothing else that CI runs, gave the same table and ended SIGNOFF OPEN
(exit 0) in 4139 s on eight cores, with vga_input, vga_stage and hpf each
SIGNOFF PASS in their own configurations.

The channel bench also prints the settled output and the loop time
constant after each 6 dB step (the time for the error in dB to fall to
1/e), in microseconds for the first and the second step (up then down at
2 and 20 mVpp, down then up at 200 mVpp).

| Corner | 2 mVpp | 20 mVpp | 200 mVpp | Regulated output |
|---|---|---|---|---|
| tt | 3.3 / 3.9 | 2.1 / 2.6 | 2.5 / 2.2 | 329 to 337 mVpp |
| ss_hot | 7.6 / 8.8 | 3.9 / 4.6 | 4.2 / 3.6 | 408 to 417 mVpp |
| ss_cold | 4.0 / 3.9 | 2.4 / 2.5 | 2.6 / 2.7 | 380 to 387 mVpp |
| ff_cold | 1.4 / 1.6 | 1.1 / 1.3 | 1.4 / 1.3 | 276 to 284 mVpp |

The level spreads 3.5 dB over the corners against the plan's 1.5 dB, and
the time constant at ff_cold lies under the plan's 2 us, which is where
the overshoot comes from. With the gain held at each leg's settled VCTRL
the two-tone IM3 at tt is -46.0, -45.1 and -28.9 dBc at 2, 20 and
200 mVpp, and -27.4, -20.5 and -17.1 dBc with the loop closed, where the
loop follows the tones' beat.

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
