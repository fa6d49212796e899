# ------------------------------------------------------------------
# idle_noise.py
# Idle channel with seeded input noise from .noise
# ------------------------------------------------------------------
"""The chain, the detector filter, peak_det and ask_demod at the idle
VCTRL with no loop, driven by noise whose spectrum is the chain's
input-referred noise from .noise. Devices are silent in a transient, so the
figures are an estimate from .noise.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))

import legs                 # noqa: E402
import model                # noqa: E402
import model_decks as decks # noqa: E402
import noise_check as nc    # noqa: E402

# seeds: ten at typical, three at every other corner
SEEDS = {"tt": list(range(1, 11))}
OTHER_SEEDS = [1, 2, 3]

# band of the .noise run and of the seeded source
BAND_LOW  = 100e3
BAND_HIGH = 100e6
STEP_S    = 2e-9
# step limit of the transient: the B source's straight lines are followed
# to within 0.3 % in rms at half the point spacing (design note 5.12)
TRAN_STEP_S = 1e-9

# the record: the filters settle, then the judged window
SETTLE_S = 2e-6
WINDOW_S = 5e-6

VREF = 0.185

# the demodulator runs at code 100, the code the pins below set
CODE = 4

CIRCUIT = """{includes}
.option method=gear reltol=1e-4{solver}

vdd    vdd 0 {vdd}
ibias  vdd ibias 10u
cibias ibias 0 1p
vref   vref 0 {vref}
{hold}
* source: 1 kOhm a side, common mode from the channel's VCM
{source}
ep     sp vcm sig 0 0.5
en     sn vcm sig 0 -0.5
rp     sp inp 1k
rn     sn inn 1k

xdut   vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl agc_channel
cp     outp 0 50f
cn     outn 0 50f
xload  dout_load dout vdd 0 sg13g2_inv_1
"""

OP_DECK = """Idle operating point with no carrier
{circuit}
.control
op
let vctrl_v = v(vctrl)
echo "vctrl_v = $&vctrl_v"
.endc
.end
"""

# the chain's output and the detector input, as two runs started together
NOISE_DECKS = {
    "idle_noise": """Chain input noise at the idle VCTRL
{circuit}
.control
set wr_singlescale
noise v(outp, outn) vsig dec 40 {low} {high}
setplot noise1
wrdata noise_out.txt inoise_spectrum onoise_spectrum
.endc
.end
""",
    "idle_noise_det": """Detector input noise at the idle VCTRL
{circuit}
.control
set wr_singlescale
noise v(xdut.detp, xdut.detn) vsig dec 40 {low} {high}
setplot noise1
wrdata noise_det.txt onoise_spectrum
.endc
.end
""",
}

TRAN_DECK = """Idle with seeded input noise, seed {seed}
{circuit}
.include {source_file}
.control
set wr_singlescale
save v(outp) v(outn) v(xdut.vpk) v(dout) v(xdut.detp) v(xdut.detn)
tran {step} {end} 0 {step}
let out = v(outp) - v(outn)
let det = v(xdut.detp) - v(xdut.detn)
let vpk = v(xdut.vpk)
let dout = v(dout)
wrdata idle_{seed}.txt out det vpk dout
.endc
.end
"""


def circuit(vdd, vctrl=None, source="vsig   sig 0 DC 0 AC 1", solver=""):
    hold = "" if vctrl is None else f"vhold  vctrl 0 {vctrl:.6g}\n"
    return CIRCUIT.format(includes=legs.includes(), vdd=vdd, vref=VREF, hold=hold,
                          source=source, solver=solver)


def source_lines(times, volts, name="vsig", node="sig", breakpoints=False):
    """A source on one node through the points, one point a line.

    With breakpoints, a PWL voltage source: ngspice ends a step at every
    point and starts the next one short, about four steps a point. Without,
    a B source through pwl(), which sets no breakpoints, so that the step
    limit alone sets the steps (design note 5.12).
    """
    if len(times) != len(volts) or len(times) < 2:
        raise ValueError("a source needs as many times as volts, and two points at least")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("a source's times must rise from point to point")
    if breakpoints:
        lines = [f"{name} {node} 0 PWL("]
        lines += [f"+ {t:.4e} {v:.5e}" for t, v in zip(times, volts)]
        lines.append("+ )")
    else:
        lines = [f"b{name[1:]} {node} 0 V = pwl(time,"]
        lines += [f"+ {t:.4e}, {v:.5e}," for t, v in zip(times, volts)]
        lines[-1] = lines[-1].rstrip(",")
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seeds = SEEDS.get(corner, OTHER_SEEDS)

    # idle VCTRL of the loop with no carrier
    log = legs.run({"idle_op": OP_DECK.format(circuit=circuit(vdd))})["idle_op"]
    vctrl = legs.echoed(log, "vctrl_v")

    # .noise with Sparse, as KLU breaks it, and the demodulator's trips
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        probe = decks.demod_probe(model.subckt(handle.read(), "ask_demod"))
    with open(os.path.join(workdir, "demod_probe.spice"), "w") as handle:
        handle.write("\n".join(probe) + "\n")
    runs = {name: deck.format(circuit=circuit(vdd, vctrl, solver=" sparse"),
                              low=BAND_LOW / 1.1, high=BAND_HIGH * 1.1)
            for name, deck in NOISE_DECKS.items()}
    runs["demod"] = decks.demod_deck(vdd, header, netlist)
    legs.run(runs)
    params = os.path.join(workdir, "params")
    os.makedirs(params, exist_ok=True)
    trip = model.demod_parameters(workdir, params, vdd)["thresholds_mv"][CODE] * 1e-3
    spectrum = np.loadtxt(os.path.join(workdir, "noise_out.txt"))
    detector = np.loadtxt(os.path.join(workdir, "noise_det.txt"))
    freq, density, out_density = spectrum[:, 0], spectrum[:, 1], spectrum[:, 2]
    out_rms = nc.band_rms(freq, out_density, BAND_LOW, BAND_HIGH)
    det_rms = nc.band_rms(detector[:, 0], detector[:, 1], BAND_LOW, BAND_HIGH)

    # one transient a seed, all started together
    end = SETTLE_S + WINDOW_S
    runs = {}
    for seed in seeds:
        times, volts = nc.seeded_noise(freq, density, STEP_S, end, seed, BAND_LOW, BAND_HIGH)
        source_file = os.path.join(workdir, f"source_{seed}.inc")
        with open(source_file, "w") as handle:
            handle.write(source_lines(times, volts))
        runs[f"idle_{seed}"] = TRAN_DECK.format(
            circuit=circuit(vdd, vctrl, source=""), seed=seed, source_file=source_file,
            step=f"{TRAN_STEP_S:.3g}", end=f"{end:.4g}")
    logs = legs.run(runs)
    for name, text in logs.items():
        if "Transient op" in text:
            raise SystemExit(f"{name}: the operating point fell back to a transient")

    # each seed against the .noise integral
    errors, high, vpk = [], [], []
    for seed in seeds:
        rows = np.loadtxt(os.path.join(workdir, f"idle_{seed}.txt"))
        t = rows[:, 0]
        figures = nc.idle_figures(t, rows[:, 1], rows[:, 3], rows[:, 4], vdd, SETTLE_S, end)
        errors.append(nc.db(figures["out_rms"] / out_rms))
        high.append(figures["dout_high_s"])
        vpk.append(figures["vpk_max"])
        print(f"seed {seed}: out {1e3 * figures['out_rms']:.4g} mVrms, "
              f"DOUT high {1e9 * figures['dout_high_s']:.4g} ns, VPK up to {1e3 * figures['vpk_max']:.4g} mV")

    print(f"idle_vctrl_mv = {1e3 * vctrl:.6g}")
    print(f"noise_nv = {1e9 * nc.density_at(freq, density, 6e6):.6g}")
    print(f"noise_out_mvrms = {1e3 * out_rms:.6g}")
    print(f"noise_det_mvrms = {1e3 * det_rms:.6g}")
    print(f"trip_mv = {1e3 * trip:.6g}")
    print(f"trip_sigma = {trip / det_rms:.6g}")
    print(f"rms_error_db = {max(errors, key=abs):.6g}")
    print(f"dout_high_ns = {1e9 * max(high):.6g}")
    print(f"vpk_max_mv = {1e3 * max(vpk):.6g}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    main()
