.. ------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the AGC channel
.. ------------------------------------------------------------------

=======================
AGC Channel Datasheet
=======================

1. Design
=========

The channel is the IF automatic-gain-control and ASK demodulation path of
a wake-up receiver, built in IHP SG13G2 low-voltage devices for a 1.2 V
supply. It takes a differential 6 MHz carrier of 2 to 200 mVpp, holds the
amplitude at the output of its sixth stage constant, and slices 1 Mbps ASK
to a CMOS data output. All blocks are built at transistor level and
simulated in ngspice.

1.1 Block diagram
-----------------

The diagram shows the signal path and the gain loop.

::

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

1.2 Blocks
----------

Each leaf block is one xschem schematic. The two levels above them,
vga_chain and agc_channel, are hand-written SPICE. The table lists the
cells.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Function
   * - vga_input
     - Stage 1. NMOS differential pair with a triode NMOS between its
       sources, whose gate VG sets the gain, and a second triode pair in
       the degeneration, gated from VGC, that cancels part of the stage's
       third-order term. Large common-centroid input devices keep the input
       offset low.
   * - vga_stage
     - Stages 2 to 6. The same circuit with smaller input devices for
       bandwidth.
   * - hpf
     - Series cap_cmim with rppd shunts to VCM. One instance sits between
       stages 3 and 4 and blocks the offset of the first three stages. A
       second instance feeds the detectors, so the offset of stages 4 to 6
       reaches neither the regulated level nor the slicing threshold.
   * - peak_det
     - Rectifies the differential signal into a current, holds its peak on
       a capacitor and reads it across rppd as VPK, referred to VSS. The
       release of the hold is gated by a carrier detector in the cell.
   * - error_amp
     - OTA that compares VPK with VREF and integrates the error on the loop
       capacitor at VCTRL, with a slew boost in each direction for large
       errors.
   * - ask_demod
     - Double-differential rectifier, threshold current set by C[2:0],
       integrating node and a two-inverter slicer with a small
       positive-feedback kick.
   * - bias_gen
     - Constant-gm core on rppd with its start-up circuit, the tail bias NB,
       VCM, the gate drive that maps VCTRL to VG and VGC, the VCTRL clamp,
       the level-decided VCTRL precharge, and the mirrors of IBIAS.
   * - vga_chain
     - vga_input, two vga_stage, hpf and three vga_stage, with estimated
       wire loads.
   * - agc_channel
     - bias_gen, vga_chain, the detector hpf, peak_det, error_amp and
       ask_demod.

OUTP and OUTN are DC-coupled, for an ADC or for test.

1.3 Layout
----------

vga_input, vga_stage and hpf are drawn by Magic Tcl scripts with the PDK's
device generators, checked by DRC and LVS, and enter every bench of the
channel as their extracted netlists. Stages 4 to 6 reuse the extracted
vga_stage. The input pairs are common-centroid, with a cross-quad in
vga_input. The other cells are simulated as schematics with junction areas
and estimated wire loads.

.. figure:: plots/layout_vga_stage.png
   :width: 60 %

   vga_stage as drawn (doc/plot_layout.py from the GDS of the build).

.. figure:: plots/layout_hpf.png
   :width: 60 %

   hpf as drawn (doc/plot_layout.py from the GDS of the build).

2. Operation
============

2.1 Regulation
--------------

The loop holds the differential amplitude at OUTP and OUTN at a level set
by VREF. The peak detector turns the amplitude at the detector hpf into
VPK, the error amplifier compares VPK with VREF, and VCTRL moves the gain
of all six stages until the two agree. A higher VCTRL gives more gain, so
VCTRL settles low for a large input and high for a small one. VCTRL is a
pin and can serve as a signal-strength indication.

The gate drive in bias_gen maps VCTRL to the triode gates, VG for the main
triode and VGC for the cancelling pair, about 0.5 V above VG at tt (design
note 7.19). It makes the chain gain in dB close to linear in VCTRL, which
keeps the loop time constant within a narrow range from 2 to 200 mVpp
(section 5). VCTRL is clamped one way near the point where the gain stops
rising, so that an idle receiver, whose integrator runs to its top, stays
on the gain range. With the clamp threshold at a sixth of the converter's
tail, idle VCTRL sat 31 to 33 mV above the point 1 dB under the maximum
gain at 85 C when the clamp was set (design note 7.8).

2.2 Detector gating
-------------------

The hold of the peak detector charges on each carrier peak above it. How
it is released depends on the carrier gate, which compares the rectified
input with a share of the held peak plus a fixed margin, so that it still
opens after a 6 dB step down under mismatch.

- While a carrier is present the hold is released fast, so a step up
  does not wind the gain down.
- While no carrier is present the hold droops slowly, so the zeros of the
  ASK data keep the peak.
- Whenever VPK is above 1.2 VREF the hold is released fast, whatever the
  gate says, so that a burst into an idle receiver does not leave the gain
  at its floor.

With no carrier VPK falls well below VREF, because the rectifier leaves no
standing current. The error amplifier then engages its upward boost, which
is set at 0.12 VREF from an rppd divider. Because that threshold is
referred to VREF, a 6 dB step down stays on the linear transconductance at
-40 C while an idle or power-up error still engages the boost at 85 C.
Above 2.2 VREF the error amplifier sinks a bounded current from VCTRL.

2.3 Power-up
------------

At power-up VCTRL is precharged through a one-way device to a replica of
the triode onset, so the loop does not slew through the range where the
chain has no gain. The precharge starts once the core current, NB and the
gate-drive current exist, and stops when the gate-drive current reaches
its onset reference. A power-on node held while the bias current is absent
clears the hold capacitor. Both are decided by levels and not by an RC
time, so they work on slow supply ramps as well (section 8.3).

2.4 Demodulator and threshold code
----------------------------------

ask_demod rectifies the output of the detector hpf in two differential
pairs, subtracts the two halves, and compares the result with a sink
current on an integrating capacitor. A slicer of two inverters drives
DOUT, which is high on a carrier. The sink is a fixed unit of two plus
binary-weighted units of one, two and four switched by C0, C1 and C2, so a
higher code raises the threshold. The default code is 100. At code 100 the
slicer trips at 28.6 to 39.2 mV of differential input either side of its
centre over the four corners (34.1 mV at tt), and at code 111 at 42.1 to
56.9 mV (49.8 mV at tt). These come from a DC sweep of the differential
input on ask_demod biased by bias_gen, schematic, in the model bench of
the CI run of commit 4595208. Code 111 is the code for reception in the
chain's own noise (section 8.9).

2.5 Threshold search
--------------------

The threshold search thr_search chooses C[2:0] at start-up, with no signal
at the input. It is synthesisable SystemVerilog in logic/thr_search.sv,
clocked from the microcontroller. After start it sets code 000 and waits
for VCTRL to reach its idle level. It then watches DOUT at each code in
turn for a window, moving up while DOUT was high at any time in the
window. It keeps the first code that stayed quiet plus one step. The code
saturates at 111, where no_margin is asserted, and no_quiet is asserted as
well when no code was quiet. DOUT sets a catch flop asynchronously, so a
noise pulse between two clock edges is kept. The catch is cleared at the
start of each window and read at its end through a two-flop synchroniser.

The table gives the ports and parameters.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port or parameter
     - Kind
     - Description
   * - clk
     - input
     - Clock from the microcontroller. The bench runs it at 1 MHz, and the
       flow constrains it to a 100 ns period.
   * - rst_n
     - input
     - Asynchronous reset, active low. Sets code 100 and clears the flags.
   * - start
     - input
     - Starts a search from the idle state.
   * - dout
     - input
     - DOUT of the channel, asynchronous to clk.
   * - code[2:0]
     - output
     - Threshold code to C2, C1 and C0. Steps up from 000 during the
       search, then holds the chosen code.
   * - busy
     - output
     - High while the search runs.
   * - done
     - output
     - High from the end of a search until the next start.
   * - no_margin
     - output
     - The search ended at 111 without a quiet code below it.
   * - no_quiet
     - output
     - No code was quiet. The code is 111.
   * - WAIT_CYCLES
     - parameter
     - 400 clock cycles of waiting after start. At 1 MHz this is 2.0
       times the slowest climb of VCTRL to its idle level in noise that
       the model shows, 201.9 us at ss_hot (section 6), short of the four
       times that it was sized for (signoff/pending). The logic bench
       checks that VCTRL lies within 10 mV of its level at the end of the
       search when the first window opens.
   * - SETTLE_CYCLES
     - parameter
     - 8 cycles after each code change before its window opens.
   * - WINDOW_CYCLES
     - parameter
     - 200 cycles for which DOUT is watched at each code.

The decision waits two further cycles after each window, the latency of
the synchroniser. At 1 MHz a search that tries all eight codes takes about
2.1 ms.

3. Ports
========

The channel is the subcircuit agc_channel in spice/agc_channel.spice. The
table lists its ports.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - input
     - IF input, 2 to 200 mVpp differential, DC-coupled, common mode at VCM
   * - VREF
     - input
     - Sets the regulated amplitude
   * - IBIAS
     - input
     - Reference current sunk by the channel
   * - C0, C1, C2
     - input
     - Demodulator threshold code, CMOS levels, C2 the most significant
   * - DOUT
     - output
     - Demodulated data, CMOS, high on a carrier
   * - OUTP, OUTN
     - output
     - Regulated IF output of stage 6
   * - VCM
     - output
     - Common-mode reference for the source that drives INP and INN
   * - VCTRL
     - output
     - Gain control voltage, high impedance

4. Operating conditions
=======================

The benches apply the conditions below wherever the pin or node is
present, and the figures of section 5 hold under them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, ramped from 0 V in 1 us in every transient
   * - Temperature
     - -40 to 85 C
   * - Input
     - 6 MHz carrier, 2 to 200 mVpp differential, 1 Mbps ASK, from 1 kOhm
       on each side with its common mode taken from VCM
   * - VREF
     - 0.185 V through 10 kOhm, with 10 pF at the pin
   * - IBIAS
     - 10 uA, with 1 pF at the pin
   * - OUTP, OUTN load
     - 50 fF each
   * - DOUT load
     - One sg13g2_inv_1 gate
   * - Loop capacitor
     - Discharged at the start of each transient

The corners below are the ones signed off. The passives (rppd and
cap_cmim) take the corner named in the last column.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The crossings of these ranges the other way round are recorded apart
(section 8.4).

5. Results
==========

The table gives every row of `signoff run signoff/agc_channel.toml` in
the CI run of commit caacadf on a clean clone (doc/results_table.rst,
generated from the table that signoff writes). vga_input, vga_stage and
hpf enter every bench as their extracted layouts, and bias_gen, peak_det,
error_amp and ask_demod as schematics. signoff calls a row of this
configuration met or missed on the schematic because the configuration
also judges the model. The model rows come from the real-number model
with parameters from block runs at the same corner, and the flow rows
from the routed layout of thr_search. Each row gives the worst figure,
where it fell, and the least and greatest over the corners or samples.
The idle rows with seeded noise are missed at every corner (section 8.1),
the precharge on the 100 us ramp never turns on at ss_hot, and one
detector sample at ff_cold droops at 4.23 mV/us. These stand in
signoff/pending. The stretch row of bit errors at 1 mVpp on the model is
missed (section 8.1).

.. include:: results_table.rst

The channel bench of the CI run of 4595208 (core extracted) also gives
the loop time constant after each 6 dB step, the time for the error in dB
to fall to 1/e. The table lists it in microseconds for the first and the
second step (up then down at 2 and 20 mVpp, down then up at 200 mVpp),
with the regulated output.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 mVpp
     - 20 mVpp
     - 200 mVpp
     - Regulated output
   * - tt
     - 2.1 / 2.5
     - 2.4 / 3.3
     - 5.9 / 4.9
     - 335 to 341 mVpp
   * - ss_hot
     - 3.6 / 4.4
     - 2.9 / 4.1
     - 10.0 / 7.1
     - 398 to 411 mVpp
   * - ss_cold
     - 2.3 / 2.5
     - 2.8 / 3.3
     - 4.6 / 4.2
     - 388 to 391 mVpp
   * - ff_cold
     - 1.2 / 1.4
     - 1.9 / 2.3
     - 3.1 / 2.9
     - 287 to 289 mVpp

The regulated level moves by 3.1 dB over the four signed-off corners,
while each corner holds its three inputs within 0.27 dB. The channel
bench has not run at the crossings of supply and temperature. The record
of the pattern in noise (section 8.9), at 2 mVpp only, regulates at
342.0 mVpp at ff, 1.32 V, 85 C, 435.2 mVpp at ff, 1.08 V, 85 C and
336.5 mVpp at ff, 1.08 V, -40 C, against 287.4 to 396.9 mVpp at the four
signed-off corners in the same record, 3.6 dB in all. It has not run at
ss, 1.32 V, -40 C or ss, 1.32 V, 85 C.
The first step at 200 mVpp at
ss_hot settles with a time constant of 10.0 us, above the plan's 2 to
8 us, and within the 20 us settling row (15.3 us). In the same run the two-tone IM3
at tt, with the gain held at each leg's settled VCTRL, is -48.2, -51.6 and
-45.4 dBc at 2, 20 and 200 mVpp. With the loop closed it is -21.9, -18.8
and -29.5 dBc. That second figure is the loop's cross-modulation and not
the chain's distortion, because the peak detector follows the 200 kHz
beat of the two tones and the loop moves the gain with it.

The plots below are made from one run folder by `make plots RUN=FOLDER`
(doc/plot_datasheet.py). Each transistor trace comes from the whole
channel with the core extracted.

.. figure:: plots/regulation.png
   :width: 80 %

   Settled output against input (channel bench, mean envelope over the
   5 us before the first step, filled markers) and the same on the model
   (model bench, 55 to 60 us, open markers). CI run of 2949a19.

.. figure:: plots/steps.png
   :width: 80 %

   Envelope after each 6 dB step at tt, in dB against the level before
   that step, with the 1 dB band. Each trace is cut at the neighbouring
   event. Channel bench, core extracted. CI run of 2949a19.

.. figure:: plots/pattern.png
   :width: 80 %

   Preamble and 32-bit pattern at 2 mVpp, code 100, at tt (pattern bench,
   core extracted). The bench runs only mismatch samples, so the plot shows
   the first one. The dotted line marks the start of the pattern, and the
   grey trace the keying of the input. CI run of 2949a19.

.. figure:: plots/im3.png
   :width: 80 %

   Two-tone IM3 at 5.9 and 6.1 MHz at tt, with the gain held and with the
   loop closed, against the stretch limit (im3 bench, core extracted).
   CI run of 2949a19.

6. Real-number model
====================

model/ holds a real-number SystemVerilog model of the channel for chip
simulation, one module per block. agc_model is the top level. It runs on a
clock of 2 ns and takes the input as a real differential voltage. Each
block reads its laws from tables and scalars that benches/model.py writes
from block runs of the transistor cells at the same corner, so the model
follows the corner and the extracted core. The model bench compares the
model's chain gain at 6 MHz with the transistor chain at the midpoints of
the VCTRL grid of the block runs, which no fit uses. That grid runs from
0.25 V in steps of 25 mV to 50 mV under VDD. The control range of the
comparison is the set of points at which the transistor chain has at least
-5 dB of gain, the bottom of the budgeted range.

The table compares the model with the transistors in the CI run of
4595208. The model's level and VCTRL are read over the 5 us before the
first step of its own legs (model bench), and the transistor figures
come from the channel bench of the same run. The gain error is the
model_gain row, the worst over the control range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (dB)
     - Model output (mVpp)
     - Channel output (mVpp)
     - Model VCTRL at 2 / 20 / 200 mVpp (mV)
     - Idle climb (us)
   * - tt
     - 0.60
     - 340 to 345
     - 335 to 341
     - 634 / 579 / 480
     - 71.7
   * - ss_hot
     - 0.77
     - 403 to 410
     - 398 to 411
     - 685 / 620 / 520
     - 201.9
   * - ss_cold
     - 0.69
     - 393 to 398
     - 388 to 391
     - 759 / 708 / 630
     - 82.4
   * - ff_cold
     - 0.70
     - 291 to 295
     - 287 to 289
     - 602 / 556 / 473
     - 36.3

At tt the channel bench settles its VCTRL at 633, 579 and 477 mV. The
model settles every 6 dB step within 15.0 us over the four corners. The
idle climb is the time for VCTRL to come within 10 mV of its idle level,
with the chain's noise from .noise at the model's input, after a 200 mVpp
carrier stops. It sizes the threshold search's wait (section 2.5).

6.1 Running the model
---------------------

The model is compiled in Icarus with a testbench from model/tb and run
with the folder of parameter files that the model bench wrote, which is
params/ in the bench's folder of a run (RUN/spec/model/CORNER/params for a
sign-off run folder RUN).

::

    iverilog -g2012 -s model_run_tb -o run.vvp \
        model/tb/model_run_tb.sv model/tb/input_noise.sv model/*.sv
    vvp -n run.vvp +params=RUN/spec/model/tt/params \
        +amplitude=1e-3 +end=150e-6 +out=run.txt

model_run_tb writes the columns time, vout, vctrl, vpk and dout, and takes
the plusargs below. model_gain_tb reads a list of VCTRL points from
compare.txt in the same folder and prints the chain gain at each one.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Plusarg
     - Meaning
   * - +params=FOLDER
     - Folder of the parameter files (required)
   * - +end=S, +out=FILE
     - End time in seconds and output file (required)
   * - +amplitude=V
     - Peak amplitude of the 6 MHz carrier
   * - +factor=K, +step=S, +back=S
     - The amplitude is multiplied by K from step to back
   * - +off=S
     - The carrier stops at this time
   * - +pattern=FILE, +pattern_at=S
     - Bits that key the carrier, one a line, from pattern_at on
   * - +noise=D, +seed=N
     - White input noise of density D in V/rtHz, seeded
   * - +code=N
     - Threshold code, 0 to 7 (default 4)
   * - +record=S
     - Interval of the output rows (default 2 ns)

6.2 Equations
-------------

The table gives the equation of each module. Each law written as a
function of VCTRL, vin or the hold is a table, interpolated linearly and
held at its ends.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Module
     - Equation
     - Parameters from
   * - vga_stage_model
     - vout + tau dvout/dt = L tanh(A vin / L), with
       A = 10^((G(VCTRL) + k(VCTRL) vcm_in) / 20) and
       tau = 1 / (2 pi fp(VCTRL)). The output common mode is
       c0(VCTRL) + c1(VCTRL) vcm_in.
     - AC, DC and common-mode runs of each stage variant (stage 1, inner,
       stage 3 into the hpf, stage 6 into the detectors)
   * - hpf_model
     - vout = T(VCTRL) (vin - lowpass(vin)), with the low-pass at the
       corner fc(VCTRL). T holds the loss into the next stage, whose input
       capacitance follows its gain.
     - The same AC runs of stage 3 and stage 6
   * - vga_chain_model
     - Six stages, hpf_model between stages 3 and 4
     -
   * - peak_det_model
     - The hold h charges towards abs(vin) within a few nanoseconds.
       Otherwise it falls at a fixed rate while VPK is above the
       over-level, decays with tau_release while the gate is open, and
       droops at a fixed rate while it is shut. The gate is open while
       abs(vin) exceeded r h within the last t_gate. VPK follows P(h)
       through a first-order lag tau_lag.
     - Transient run of peak_det with its detector hpf: levels, a step up,
       a step down, the carrier removed, and gate shares
   * - error_amp_model
     - C dVCTRL/dt = I(VPK - VREF) + I_out(VCTRL) + I_bias(VCTRL), where
       I_out is the change of the output current with VCTRL (output
       conductance and rails)
     - DC runs of error_amp: current law at the hold point, output sweep,
       loop capacitor
   * - bias_gen_model
     - I_bias(VCTRL), the current of the precharge floor and of the clamp
       into VCTRL
     - Operating points of the stage-1 run
   * - ask_demod_model
     - C dV/dt = I_pull(vin) - I_sink(code), DOUT = V > V_trip, and each
       DOUT edge steps V by VDD C_kick / C, with V held between 0 and VDD
     - DC runs of ask_demod at each code, trip point and capacitances
   * - agc_model
     - Chain, detector hpf, peak detector, bias_gen, error amplifier and
       demodulator. The chain's laws are looked up again when VCTRL has
       moved by 0.2 mV.
     -

The seeded input noise of the model benches (model/tb/input_noise.sv) is
white up to half the step rate, with its density taken from .noise of the
transistor chain at the VCTRL clamp, input-referred at 6 MHz.

.. figure:: plots/gain_vctrl.png
   :width: 80 %

   Chain gain at 6 MHz against VCTRL, transistor chain (core extracted,
   solid) and model (dashed), at the VCTRL points that no fit used (model
   bench). The dotted line marks the bottom of the compared range. CI run of 2949a19.

7. Changes from the 1.8 V design
================================

The channel follows the architecture of the first reference, "A low power
automatic gain control loop for a receiver" (Journal of Semiconductors,
vol. 31, no. 9, 2010, section 3.1): six degenerated VGA stages with an HPF
between two groups of three, a peak detector and an error amplifier into a
loop capacitor, and a double-differential demodulator with a threshold set
by C[2:0]. That design runs at 1.8 V in a 0.18 um process. Its stage loads
a differential pair with the resistors R1 and R2, which also sense the
common mode, sets the gain with a triode between the sources, and cancels
IM3 with a second triode pair. The table compares the two designs. The
reference's figures are from its section 4, and the channel's from the CI
run of 4595208.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Item
     - First reference
     - This channel
   * - Supply
     - 1.8 V
     - 1.08 to 1.32 V
   * - Stage load
     - Resistors R1 and R2
     - PMOS current sources, rppd differential resistor, CMFB amplifier
   * - Maximum stage gain set by
     - The triode (gm much larger than Gs)
     - The input pair (Gs at least 4 gm at the top of VCTRL)
   * - Gain against control voltage
     - Gain in dB logarithmic in Vctrl
     - Gain in dB close to linear in VCTRL
   * - Gain
     - -20 to 60 dB
     - 60.17 to 64.58 dB at the top, over the corners
   * - Bandwidth
     - 11 MHz
     - 12.67 to 14.82 MHz at maximum gain
   * - Current
     - 730 uA for the IF stage
     - 437.9 uA at tt
   * - Smallest input
     - 0.7 mVpp demodulated
     - 2 mVpp received without error at every corner without noise;
       in the chain's own noise it misses bits at ff_cold and at
       ff, 1.08 V, -40 C (section 8.9)

7.1 Load
--------

The reference's stage gain is Av = Gs Rd gm / (gm + Gs), where Rd is the
load resistance (its section 3.1). A resistive load to VDD carries the
stage's DC current, so its drop and the output swing must fit above the
input pair and its tail. At 1.08 V the plan gives a PMOS load 0.25 V
including half the swing and the input device with its tail about 0.6 V,
which puts VCM between 0.6 and 0.8 V (AGC Channel Architecture, section
4). A resistor that carries the current within that room cannot reach the
tens of kilohms that the gain needs. The loads are therefore PMOS current
sources that carry the DC current, with a pair of rppd resistors between
the outputs that carries none. The resistors set the differential load,
with Rd/2 near 20 kOhm in the plan's budget, and their midpoint senses the
output common mode. A small CMFB amplifier compares that midpoint with VCM
and drives the PMOS gates. The common-mode loop is a feedback loop of its
own, and its phase margin is a row of section 5.

7.2 Maximum gain
----------------

At 1.08 V the triode's overdrive at the top of VCTRL is only about 0.4 V,
so a triode sized to set the gain would lose it at the slow hot corner.
The triode is instead sized for a conductance Gs of at least 4 gm at the
top of VCTRL, where the stage gain is at least 0.8 gm Rd. The maximum gain
is then set by the input pair, and extra gain comes from gm rather than
from Rd, which would lower the stage pole (AGC Channel Design Review, R3
and R7).

7.3 Tail bias
-------------

With a fixed tail current the stage lost 2 to 3 dB at ss_hot in the plan's
estimate (AGC Channel Design Review, R3). The tails come from a
constant-gm core referenced to rppd, so gm is set by an rppd resistor and
gm Rd is a ratio of like resistors that holds over process and
temperature. The core is self-biased and has a start-up circuit, whose
start-up time is a row of section 5. Its current is proportional to
temperature, which holds the hot maximum gain, so the source nodes of the
peak detector's and the demodulator's tails fall in the cold. Those tails
therefore use wide 2 um fingers at the same length, and every tail and
fixed current source of bias_gen, peak_det, error_amp and ask_demod keeps
at least 50 mV of vds over vdsat with no signal at every corner (the
tail_margin row of section 5). The VGA stage tails are not in that bench.

7.4 Gate drive
--------------

In the reference the gain is linear in the triode's gate voltage (section
3.1, its equation 4), and its measured gain in dB is logarithmic in Vctrl
(section 4). With Gs proportional to the triode overdrive, the stage gain
in dB is compressive, and its slope changes by about ten to one over the
range (AGC Channel Architecture, section 2), so the loop time constant
would change as much. bias_gen therefore drives the triode gates from a
weak-inversion converter, so that the triode overdrive grows exponentially
with VCTRL and the chain gain in dB is close to linear in it. When the
drive was introduced its slope in the regulation range spanned about 130
to 460 dB/V at tt, against 40 to 450 dB/V without it (AGC Channel Design
Review, R2). The converter compares VCTRL with VZ, the gate of a replica
of the core's reference half standing on the core's I R, so the law rests
on the thermal voltage and ratios, and, like VCTRL, it is referred to VSS
rather than to the supply (section 8.7).

7.5 Noise cost of the PMOS loads
--------------------------------

The PMOS loads add noise that a resistive load would not. A .noise run of
the chain at tt, with the core extracted and VCTRL at maximum gain, made
for the review of the drawn channel (Design Review of the AGC Channel
Plan, section 5, R42), gives the shares of the output noise power at 6 MHz
below.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of output noise power at 6 MHz
   * - PMOS loads of stage 1
     - 38 %
   * - Input pair of stage 1
     - 21.5 %
   * - Load resistors of stage 1
     - 15.9 %

The input-referred noise is 15.8 nV/rtHz at 6 MHz at maximum gain in that
run, and would be about 12.3 nV/rtHz without the PMOS loads' share. The
plan's budget is 25 nV/rtHz with the 1 kOhm source included (AGC Channel
Architecture, section 4). The figure matters at the smallest inputs and at
idle (section 8.1).

8. Special cases and known limits
=================================

8.1 Idle receiver in noise
--------------------------

ngspice devices are silent in a transient, so the transistor benches that
judge the idle receiver (the quiet, detector and burst rows of section 5)
run without noise. The idle_noise bench holds the chain, the detector
filter, peak_det and ask_demod at the idle VCTRL with no loop and drives
the chain with noise shaped as its input-referred spectrum from .noise,
from ten fixed seeds at tt and three at every other corner. Its transient
rms at the chain output lies within 0.7 dB of the .noise integral at
every corner, so the source is sized as the circuit's own noise, and the
figures are estimates from .noise. The noise at the detector input is 77
to 89 mVrms against a code-100 trip of 29 to 39 mV at the idle gain of 60
to 65 dB, so DOUT is high for all of every 5 us window and VPK
rises to 118 to 229 mV, out of its no-carrier state (idle_noise bench in
the CI run of 4595208, schematic, core extracted). Both rows
stand in signoff/pending. Design note 9.1 compares the levers by .noise:
an idle gain of 54 to 56 dB alone leaves about 0.8 sigma, and about 4
sigma needs a band-pass of Q near 4 at 6 MHz in the detector and
demodulator branch as well. Neither is built yet.

The model benches add the chain's own input-referred
noise from .noise as seeded white noise, 16.1 nV/rtHz at 6 MHz at the
VCTRL clamp at tt (13.0 nV/rtHz at ff_cold, model bench). With that noise
the idle model settles at VCTRL 747 mV with VPK at 187 mV at tt, near the
regulated VPK, so the loop regulates on its own noise. The table gives
the time DOUT spends high in the last 200 us of a 300 us idle at each
code (model_noise bench, tt, CI run of 4595208). These
figures are estimates from the model and no row judges them.

.. list-table::
   :header-rows: 1

   * - Code
     - 000 to 101
     - 110
     - 111
   * - DOUT high (us of 200)
     - 200
     - 199.7
     - 169.9

No code is quiet, so the threshold search on the model ends at 111 with
no_margin and no_quiet asserted. The logic bench checks the search
against its own reference, which watches DOUT in each window, and the
chosen code 111 then receives the 2 mVpp pattern on the model. The cases
that force DOUT high run without noise, so that only the forcing makes a
code noisy. Because a search in noise chooses 111, the pattern at code
111 is a row of section 5. With the same noise the model makes 230 errors
in 1000 bits at 1 mVpp, so the stretch row of the specification's
sensitivity on the model is missed. Lowering the noise that reaches the
detector and the demodulator at idle is the next piece of circuit work.

8.2 Burst after idle
--------------------

With no carrier VCTRL climbs to its clamp. The burst bench starts the
judged burst from the DC operating point with no carrier, which stands
for a noise-free idle of any length, and fails if that operating point
falls back to a transient. Its reference level comes from a second leg
powered up into the same burst, and the idle row is the peak-to-peak of
VCTRL and VPK over the last 10 us before the burst. The idle in noise is
not that state (section 8.1).

8.3 Slow supply ramps
---------------------

`make ramps` runs the 2 mVpp channel on 10 us and 100 us supply ramps
outside CI. On commit 611b0b7 (core extracted) it acquired in 7.3 and 5.6
us at tt and in 15.5 and 10.2 us at ss_hot (AGC Channel Records, section
2). The tt figures come from a rerun of the saved deck at reltol 8e-4,
because the first run stopped with a timestep too small.

8.4 Crossings
-------------

`make crossings` runs the short benches at ff_hot_low (ff, 1.08 V, 85 C,
bcs passives), ss_cold_high (ss, 1.32 V, -40 C, wcs passives), ss_bcs (ss,
1.08 V, 85 C, bcs passives) and ff_wcs (ff, 1.32 V, -40 C, wcs passives).
On commit a6671fe, on nominal devices, every figure that the run judged
met its limit, and maximum gain at ss_bcs kept the least margin, 56.03 dB
against 54 dB (AGC Channel Records, section 1). The whole channel bench
does not run at the crossings. It ran once at ff_hot_low, before the
present peak detector, and regulated within a 1.25 dB window. The record
of the pattern in noise runs the whole channel at 2 mVpp at ff, 1.32 V,
85 C, ff, 1.08 V, 85 C and ff, 1.08 V, -40 C on commit 4595208 (sections
5 and 8.9).

8.5 Mismatch
------------

Code 000 is not quiet under mismatch. With no input, 5 of 24 samples at tt
held DOUT high at code 000 on the schematic (design note 5.7), and none of
30 samples at code 100 in the CI run of 4595208. The search starts at 000
and moves past a noisy code.

The carrier gate opened with no carrier in 7 of 60 detector samples in
the cold, where its trip sat about 1.4 sigma from zero. Larger detector
inputs and a 0.28 uA margin put the trip three or more sigma from zero
(design note 7.27), and the droop row of section 5 is met over 20 samples
at ss_cold, ff_cold and ss_hot.

8.6 Input range
---------------

Inputs from 2 to 200 mVpp are simulated. Larger inputs are not, and their
regulation is not shown.

8.7 Supply sensitivity
----------------------

The gate-drive converter was first referred to a tap at 0.65 VDD, and
10 mV more VDD then moved the chain gain by -0.8 to -3.0 dB with VCTRL
held. It is now referred to VSS (section 7.4), and the core has cascodes
against the supply. The supply bench holds VCTRL at the settled points
of 2 and 200 mVpp and reads the chain gain at 6 MHz at VDD and at
VDD + 10 mV. The shift is at most 0.25 dB at every corner, a row of
section 5. With 10 mVpp of ripple on VDD at 100 kHz or 1 MHz the 2 mVpp
pattern is received 32 of 32 at tt and ss_hot, and the envelope carries
6.5 to 11.1 mVpp of ripple, against 57 to 73 mVpp before the change at tt
(AGC Channel Records, section 5).

8.8 Review findings still open
------------------------------

The review of the drawn channel (R28 to R43) and of the revised plan (V1
to V5) found cases that the circuit does not yet answer: the idle noise
of section 8.1 with the idle gain and the clamp behind it, the
attribution of the IM3 improvement to the cancelling pair, the noise
cost of the PMOS loads, and the symmetry of the stages' track plans (AGC
Channel Design Review, section 2). They are the next circuit work.

8.9 Pattern in the chain's own noise
------------------------------------

The pattern rows of section 5 run without noise. `make pattern_noise`
runs the whole channel, core extracted, receiving the 2 mVpp pattern with
the chain's own noise added to the source: seeded noise shaped as the
input-referred spectrum from .noise (devices and both source resistors)
at the VCTRL where 2 mVpp settles, four seeds at each of codes 100 and
111. The figures are estimates from .noise, and they leave out the
detector's and the slicer's own noise (AGC Channel Records, section 6,
commit 4595208). At the regulated level the chain's noise is 25 to 35
nV/rtHz at 6 MHz, 15 to 28 mVrms at the demodulator input.

Code 111 is the code for reception in noise. It receives 32 of 32 bits in
every seed at tt, ss_hot and ss_cold, and at the crossings ff, 1.32 V,
85 C and ff, 1.08 V, 85 C, with at least 307 ns between a DOUT edge and a
sampling instant. At ff_cold it misses 2 bits in the worst seed, and at
ff, 1.08 V, -40 C 1 bit. In a run of zeros the noise opens the carrier
gate and the loop raises the gain by about 10 dB (design note 10.3), so
DOUT straddles its threshold in the fourth zero, or a one after zeros
arrives too small and rises late. The pattern therefore fails in noise
at ff_cold and at ff, 1.08 V, -40 C, and the row pattern_noise_code7
stands in signoff/pending. Code 100, the default, misses 2 to 6 bits in
the worst seed at every corner run,
because its sink lies close to the current that the noise alone pulls
from the rectifier (design note 10.2). ss, 1.32 V, -40 C and ss, 1.32 V,
85 C were not run.
