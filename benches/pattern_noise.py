# ------------------------------------------------------------------
# pattern_noise.py
# The 2 mVpp pattern with seeded noise from .noise
# ------------------------------------------------------------------
"""The whole channel receives the 2 mVpp pattern with the chain's own
input-referred noise added to the source. Devices are silent in a transient,
so the noise is a seeded source shaped as the .noise spectrum at the VCTRL
where 2 mVpp settles, and the figures are an estimate from .noise.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from measure import agcmeas as m  # noqa: E402
import channel_post          # noqa: E402
import idle_noise            # noqa: E402
import legs                  # noqa: E402
import model                 # noqa: E402
import model_decks as decks  # noqa: E402
import noise_check as nc     # noqa: E402
import stimulus as s         # noqa: E402
import supply                # noqa: E402

# pins C0 C1 C2 of each code judged
CODES = {4: "0 0 vdd", 7: "vdd vdd vdd"}
SEEDS = [1, 2, 3, 4]

# 2 mVpp from the supply ramp on, the preamble after the slowest
# acquisition of the channel bench (17.6 us), then the pattern
AMPLITUDE_V = 1e-3
PREAMBLE_S  = 30e-6
PATTERN     = [int(c) for c in "11110000101100111000100110100011"]
PATTERN_S   = PREAMBLE_S + len(s.PREAMBLE) * s.BIT_S
END_S       = PATTERN_S + len(PATTERN) * s.BIT_S + s.BIT_S

# the level and VCTRL of the run without noise, two windows before the
# preamble that must agree
LEVEL_S = 5e-6

# The noise points are as far apart as the transient's largest step, so
# they add few time points; the source is shaped for the straight lines
# between them, and an idle leg checks its rms through the chain.
NOISE_STEP_S = 5e-9
CHECK_S      = idle_noise.SETTLE_S + idle_noise.WINDOW_S

DECK = """Pattern at 2 mVpp, code {code}, {title}
{includes}
.include {root}/benches/channel_leg.spice
{noise}
{envelope}
Vdd    vdd 0 PWL(0 0 1u {vdd})
Bsig   sig 0 V = v(amp_pattern) * sin(2 * 3.14159265358979 * fcar * time) + v(noise)
X      vdd sig dif dout vctrl {pins} channel_driven

.option method=gear reltol=1e-3 rshunt=1e12
.save v(dif) v(dout) v(vctrl) v(x.xdut.vpk)

.control
tran 5n {end} 0 5n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(dif) v(dout) v(vctrl) v(x.xdut.vpk)
.endc
.end
"""


def envelope():
    """Carrier from the start, then the preamble and the pattern."""
    points = [(0.0, AMPLITUDE_V)]
    level = AMPLITUDE_V
    for index, bit in enumerate(s.PREAMBLE + PATTERN):
        value = AMPLITUDE_V * bit
        if value != level:
            time = PREAMBLE_S + index * s.BIT_S
            points += [(time, level), (time + s.EDGE_S, value)]
            level = value
    points.append((END_S, level))
    return s.pwl("pattern", points)


def deck(name, code, title, noise, vdd):
    return DECK.format(code=code, title=title, includes=legs.includes(), root=ROOT,
                       noise=noise, envelope=envelope(), vdd=vdd, pins=CODES[code],
                       end=f"{END_S:.6g}", name=name)


def read(workdir, name):
    return m.read_wrdata(os.path.join(workdir, f"{name}.txt"),
                         ["v(dif)", "v(dout)", "v(vctrl)", "v(x.xdut.vpk)"])


def judged(data, vdd, latency):
    """Bits received, the nearest DOUT edge to a sampling instant, and the
    DOUT edges beyond the pattern's own, at a given latency."""
    t, dout = data["time"], data["v(dout)"]
    decided = m.decide_bits(t, dout, vdd / 2, PATTERN_S, s.BIT_S, len(PATTERN), latency)
    instants = PATTERN_S + latency + s.BIT_S * (np.arange(len(PATTERN)) + 0.5)
    # each bit's own edge, early or late by its direction, lies within
    # half a bit of its start
    expected = m.changes(PATTERN, s.PREAMBLE[-1])
    begin = PATTERN_S + latency - 0.5 * s.BIT_S
    return {"correct": m.count_correct(decided, PATTERN),
            "margin": m.edge_margin(t, dout, vdd / 2, instants),
            "extra": m.extra_edges(t, dout, vdd / 2, begin, begin + len(PATTERN) * s.BIT_S, expected)}


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # without noise: settled VCTRL and level, and each code's latency
    quiet = {code: f"quiet_{code}" for code in CODES}
    legs.run({name: deck(name, code, "no noise", "Vnoise noise 0 0", vdd)
              for code, name in quiet.items()})
    clean = {code: read(workdir, name) for code, name in quiet.items()}
    first = clean[min(CODES)]
    early = m.settled(first["time"], first["v(vctrl)"], PREAMBLE_S - LEVEL_S, LEVEL_S)
    late = m.settled(first["time"], first["v(vctrl)"], PREAMBLE_S, LEVEL_S)
    vctrl = supply.settled_mv(1e3 * early, 1e3 * late)
    if vctrl is None:
        raise SystemExit(f"VCTRL still moving before the preamble: {1e3 * early:.4g} then {1e3 * late:.4g} mV")
    vctrl *= 1e-3
    t_env, env = m.envelope(first["time"], first["v(dif)"], s.CARRIER_HZ)
    level = m.settled(t_env, env, PREAMBLE_S, LEVEL_S)

    latency = {}
    for code in CODES:
        latency[code], correct = channel_post.received(
            clean[code]["time"], clean[code]["v(dout)"], vdd, PATTERN, s.EDGE_S, PREAMBLE_S)
        figures = judged(clean[code], vdd, latency[code])
        print(f"clean_bits_code{code} = {correct}")
        print(f"clean_margin_code{code}_ns = {1e9 * figures['margin']:.6g}")
        print(f"latency_code{code}_ns = {1e9 * latency[code]:.6g}")

    # input-referred spectrum at that VCTRL, Sparse, as KLU breaks .noise,
    # and the demodulator's trips
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        probe = decks.demod_probe(model.subckt(handle.read(), "ask_demod"))
    with open(os.path.join(workdir, "demod_probe.spice"), "w") as handle:
        handle.write("\n".join(probe) + "\n")
    runs = {f"pattern_{name}": deck.format(circuit=idle_noise.circuit(vdd, vctrl, solver=" sparse"),
                                           low=idle_noise.BAND_LOW / 1.1, high=idle_noise.BAND_HIGH * 1.1)
            for name, deck in idle_noise.NOISE_DECKS.items()}
    runs["demod"] = decks.demod_deck(vdd, header, netlist)
    legs.run(runs)
    params = os.path.join(workdir, "params")
    os.makedirs(params, exist_ok=True)
    trips = model.demod_parameters(workdir, params, vdd)["thresholds_mv"]
    spectrum = np.loadtxt(os.path.join(workdir, "noise_out.txt"))
    freq, density, out_density = spectrum[:, 0], spectrum[:, 1], spectrum[:, 2]
    detector = np.loadtxt(os.path.join(workdir, "noise_det.txt"))
    band = (idle_noise.BAND_LOW, idle_noise.BAND_HIGH)
    det_rms = nc.band_rms(detector[:, 0], detector[:, 1], *band)

    # one run a seed and code, and the idle check, all started together
    runs = {}
    for seed in SEEDS:
        times, volts = nc.seeded_noise(freq, density, NOISE_STEP_S, END_S, seed, *band,
                                       interpolated=True)
        source_file = os.path.join(workdir, f"source_{seed}.inc")
        with open(source_file, "w") as handle:
            handle.write(idle_noise.source_lines(times, volts, "Vnoise", "noise", breakpoints=True))
        for code in CODES:
            name = f"noisy_{code}_{seed}"
            runs[name] = deck(name, code, f"seed {seed}", f".include {source_file}", vdd)
    times, volts = nc.seeded_noise(freq, density, NOISE_STEP_S, CHECK_S, SEEDS[0], *band,
                                   interpolated=True)
    check_file = os.path.join(workdir, "source_check.inc")
    with open(check_file, "w") as handle:
        handle.write(idle_noise.source_lines(times, volts, breakpoints=True))
    runs["idle_check"] = idle_noise.TRAN_DECK.format(
        circuit=idle_noise.circuit(vdd, vctrl, source=""), seed="check", source_file=check_file,
        step=f"{NOISE_STEP_S:.3g}", end=f"{CHECK_S:.4g}")
    legs.run(runs)

    rows = np.loadtxt(os.path.join(workdir, "idle_check.txt"))
    check = nc.idle_figures(rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 4], vdd,
                            idle_noise.SETTLE_S, CHECK_S)
    out_rms = nc.band_rms(freq, out_density, *band)

    for code in CODES:
        results = []
        for seed in SEEDS:
            figures = judged(read(workdir, f"noisy_{code}_{seed}"), vdd, latency[code])
            results.append(figures)
            print(f"code {code} seed {seed}: {figures['correct']} bits, nearest edge "
                  f"{1e9 * figures['margin']:.4g} ns, {figures['extra']} noise edges")
        print(f"trip_code{code}_mv = {trips[code]:.6g}")
        print(f"trip_sigma_code{code} = {1e-3 * trips[code] / det_rms:.6g}")
        print(f"errors_code{code} = {max(len(PATTERN) - r['correct'] for r in results)}")
        print(f"margin_code{code}_ns = {1e9 * min(r['margin'] for r in results):.6g}")
        print(f"extra_edges_code{code} = {max(r['extra'] for r in results)}")

    print(f"vctrl_mv = {1e3 * vctrl:.6g}")
    print(f"level_mvpp = {1e3 * level:.6g}")
    print(f"noise_nv = {1e9 * nc.density_at(freq, density, s.CARRIER_HZ):.6g}")
    print(f"noise_out_mvrms = {1e3 * out_rms:.6g}")
    print(f"noise_det_mvrms = {1e3 * det_rms:.6g}")
    print(f"rms_error_db = {nc.db(check['out_rms'] / out_rms):.6g}")
    print(f"seeds = {len(SEEDS)}")


if __name__ == "__main__":
    main()
