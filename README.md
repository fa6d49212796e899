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

Every figure below comes from the schematic (xschem netlists of the
leaf cells, with estimated wire loads), simulated by `signoff run
signoff/agc_channel.toml` in the CI run of commit RUNCOMMIT on a clean
clone. No layout is drawn yet, so no figure comes from an extracted
netlist, and none comes from the model. The corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and
ff_cold (1.32 V, -40 C, bcs). The table gives the worst corner and the
range over the corners.

| Row | Limit | Worst | At | Range over corners | Status |
|---|---|---|---|---|---|
RESULTROWS

The channel bench also records the loop time constant after each 6 dB
step, as the time for the error in dB to fall to 1/e. The table lists
them in microseconds, step up and step down.

| Corner | 2 mVpp | 20 mVpp | 200 mVpp | Regulated output |
|---|---|---|---|---|
TAUROWS

The rows that are not met, and every part not built yet, are listed in
signoff/pending with their reasons. The sign-off verdict of the run is
SIGNOFF OPEN, because every failing item stands there. The CI run took
CITIME.

## 3. Commands

The main job builds the netlists and runs `signoff run` on every
configuration in signoff/:

    make signoff

The test command runs the unit tests of the measurement code and then the
same sign-off run. CI calls it through `.ci/run`:

    make test

`make` alone lists the targets. The project needs these tools on the
PATH: ngspice, xschem, python3 with numpy and pytest, and the `signoff`
command, which judges every row of the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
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
| cells/     | One folder per leaf cell: the device list with the reason for each size, and the xschem schematic and symbol written from it by cells/schematic.py |
| spice/     | Hand-written levels above the cells: vga_chain and agc_channel |
| benches/   | ngspice decks, one per bench, and the post-processors of the transient benches |
| measure/   | Envelope, settling, bit-decision, spectrum and loop-gain measurements used by the benches |
| signoff/   | The sign-off configuration, the locked limits and the pending list |
| tests/     | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/       | Design review table and design notes |
