#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py
# Block runs, model parameters and model against transistors
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import legs  # noqa: E402
import model_decks as decks  # noqa: E402
from cmfb import subckt  # noqa: E402
from measure import agcmeas as m  # noqa: E402
from measure import modelfit as fit  # noqa: E402

STAGES = ("first", "inner", "filter", "last")
MODEL  = os.path.join(legs.ROOT, "model")

# loop legs on the model: peak amplitude, step factor, step and return times
LEGS = {"2": (1e-3, 2.0), "20": (10e-3, 2.0), "200": (100e-3, 0.5)}
LEG_STEP, LEG_BACK, LEG_END = 60e-6, 100e-6, 150e-6

# idle in noise: a leg with no carrier, and one whose 200 mVpp carrier stops
IDLE_END    = 600e-6
IDLE_SPAN   = 50e-6
CLIMB_OFF   = 40e-6
CLIMB_BAND  = 10e-3
NOISE_SEED  = 11


# ------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------

def table(path, columns):
    """Write a table for agc_table: a line of row and column counts, then rows."""
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(f"{data.shape[0]} {data.shape[1]}\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def scalars(path, values):
    with open(path, "w") as handle:
        handle.write("".join(f"{value:.9e}\n" for value in values))


def stage_parameters(workdir, params):
    """Stage tables, the two filters and bias_gen's load on VCTRL."""
    laws = {}
    for variant in STAGES:
        law = fit.stage_law(np.loadtxt(os.path.join(workdir, f"{variant}_ac.txt")),
                            filtered=variant in ("filter", "last"))
        transfer = np.loadtxt(os.path.join(workdir, f"{variant}_dc.txt"))
        limit = fit.output_limit(transfer[:, 1], transfer[:, 2])
        with open(os.path.join(workdir, f"stage_{variant}.log")) as handle:
            common = fit.common_mode(handle.read(), decks.CM_STEP)
        if not np.allclose(common["vctrl"], law["vctrl"]):
            raise SystemExit(f"stage_{variant}: common-mode and AC points differ")
        gain_db = 20 * np.log10(law["gain"])
        per_volt = (20 * np.log10(common["moved_gain"]) - gain_db) / decks.CM_STEP
        table(os.path.join(params, f"stage_{variant}.txt"),
              [law["vctrl"], gain_db, law["pole_hz"], np.full(law["vctrl"].size, limit),
               per_volt, common["cm_gain"], common["offset"]])
        laws[variant] = law
    for name, variant in (("hpf_chain", "filter"), ("hpf_detector", "last")):
        law = laws[variant]
        table(os.path.join(params, f"{name}.txt"), [law["vctrl"], law["follow"], law["corner_hz"]])

    with open(os.path.join(workdir, "stage_first.log")) as handle:
        points = fit.operating_points(handle.read())
    table(os.path.join(params, "bias_load.txt"), [points[:, 0], points[:, 1]])
    return laws, points


def error_parameters(workdir, params, points, vdd):
    law = np.loadtxt(os.path.join(workdir, "error_law.txt"))
    up = np.loadtxt(os.path.join(workdir, "error_up.txt"))
    down = np.loadtxt(os.path.join(workdir, "error_down.txt"))
    with open(os.path.join(workdir, "error.log")) as handle:
        cload = legs.echoed(handle.read(), "cload_f")
    table(os.path.join(params, "error_law.txt"), [law[:, 0] - decks.VREF, law[:, 1]])
    table(os.path.join(params, "error_output.txt"),
          [up[:, 0], fit.output_shift(up[:, 0], up[:, 1], down[:, 1], decks.ERROR_HOLD)])

    # VCTRL starts where bias_gen's precharge floor lets go
    floor = points[:, 1] > 0.01 * points[:, 1].max()
    start = points[np.nonzero(floor)[0][-1], 0] if floor.any() else points[0, 0]
    scalars(os.path.join(params, "error_scalars.txt"), [cload, start])
    return {"cload_f": cload, "vctrl_start": start}


def peak_parameters(workdir, params, detector_transmission):
    """Peak detector laws, with amplitudes taken at the model's detector
    node: the stand-in's measured output times the detector filter's
    transmission, which the model applies to the chain's output."""
    data = np.loadtxt(os.path.join(workdir, "peak_tran.txt"))
    t, vpk, out, en = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    span = 0.5e-6

    # Transfer of the settled levels with the carrier gate open, then the
    # hold's release and droop. A level under the gate's own minimum reads
    # the droop of a shut gate, which the model's gate law covers instead.
    vdd = float(os.environ["SIGNOFF_VDD"])
    ends = [end for _, end in decks.PEAK_LEVELS
            if fit.mean_between(t, (en > vdd / 2).astype(float), end - span, end) > 0.9]
    if len(ends) < 4:
        raise SystemExit("carrier gate open at fewer than four levels of the peak run")
    measured = np.array([fit.amplitude_between(t, out, end - span, end) for end in ends])
    order = np.argsort(measured)
    levels = detector_transmission * measured[order]
    transfer = np.array([fit.mean_between(t, vpk, end - span, end) for end in ends])[order]
    if np.any(np.diff(transfer) <= 0) or np.any(np.diff(levels) <= 0):
        raise SystemExit("peak detector transfer not rising with amplitude")
    slope = np.gradient(transfer, levels)
    top, top_end = decks.PEAK_LEVELS[-1]
    scale = detector_transmission * fit.amplitude_between(t, out, top_end - span, top_end) / top

    # release with a carrier: the hold falls towards zero until it meets
    # the lower peak, so the time to within a tenth of that step gives it
    start, high, low = decks.PEAK_DOWN
    high, low = high * scale, low * scale
    near = float(np.interp(low, levels, transfer))
    near += 0.1 * (float(np.interp(high, levels, transfer)) - near)
    release = fit.fall_time(t, vpk, start, near) / math.log(high / (low + 0.1 * (high - low)))

    # over-level release and droop with no carrier, from the largest level
    off_begin, off_end = decks.PEAK_OFF
    over_rate = -fit.slope_between(t, vpk, off_begin + 0.1e-6, off_begin + 0.6e-6)
    over_rate /= float(slope[-1])
    droop_vpk = -fit.slope_between(t, vpk, off_end - 4e-6, off_end)
    droop = droop_vpk / float(np.interp(decks.VREF, transfer, slope))
    over = fit.mean_between(t, vpk, off_begin + 2.5e-6, off_begin + 3e-6)

    # The hold follows each carrier peak within a few nanoseconds, while VPK
    # lags it by a first-order time read from a step under the over-level
    # threshold, which is about the same at every level in the block run.
    step, low, high = decks.PEAK_UP
    low, high = low * scale, high * scale
    lag = fit.rise_time(t, vpk, step, float(np.interp(low, levels, transfer)),
                        float(np.interp(high, levels, transfer)))

    # carrier gate: share of the hold that keeps it open, and how long
    opened = [np.mean(en[(t >= begin) & (t < begin + decks.PEAK_GATE_SPAN)] > vdd / 2)
              for begin, _ in decks.PEAK_GATE]
    ratio = fit.gate_ratio([share for _, share in decks.PEAK_GATE], opened)
    after = np.nonzero((t > decks.PEAK_LAST_OFF) & (en < vdd / 2))[0]
    if len(after) == 0:
        raise SystemExit("carrier gate did not shut after the carrier ended")
    gate_hold = float(t[after[0]] - decks.PEAK_LAST_OFF)

    # the floor with no carrier, before the first level, closes the table at zero
    floor = fit.mean_between(t, vpk, decks.PEAK_SCHEDULE[1][0] - span, decks.PEAK_SCHEDULE[1][0])
    means = [0.0] + [fit.hold_mean(level, release) for level in levels]
    table(os.path.join(params, "peak_transfer.txt"), [np.array(means), np.concatenate([[floor], transfer])])
    scalars(os.path.join(params, "peak_scalars.txt"),
            [fit.ATTACK_S, release, over_rate, droop, ratio, gate_hold, over, lag])
    return {"floor_mv": floor * 1e3, "lag_ns": lag * 1e9, "release_us": release * 1e6, "over_v_per_us": over_rate * 1e-6,
            "droop_mv_per_us": droop_vpk * 1e-3, "gate_ratio": ratio,
            "gate_hold_ns": gate_hold * 1e9, "over_mv": over * 1e3}


def demod_parameters(workdir, params, vdd):
    with open(os.path.join(workdir, "demod.log")) as handle:
        log = handle.read()
    trip, node, kick = (legs.echoed(log, name) for name in ("trip_v", "node_f", "kick_f"))
    # Net current of code 000 as the pull-up, and each code's sink beyond
    # it at zero input; a code's law is the pull-up less its sink.
    laws = [np.loadtxt(os.path.join(workdir, f"demod_law_{code}.txt")) for code in range(8)]
    volts, pull = laws[0][:, 0], laws[0][:, 1]
    sinks = [float(np.interp(0.0, volts, pull) - np.interp(0.0, law[:, 0], law[:, 1])) for law in laws]
    worst = max(float(np.max(np.abs(law[:, 1] - (pull - sink)))) for law, sink in zip(laws, sinks))
    if worst > 0.05 * float(np.max(np.abs(pull))):
        raise SystemExit(f"demodulator laws differ from the pull-up less a sink by {worst:.3g} A")
    table(os.path.join(params, "demod_pull.txt"), [volts, pull])
    scalars(os.path.join(params, "demod_scalars.txt"), [trip, node, kick, vdd, *sinks])

    # input at which each code trips
    rising = volts >= 0
    thresholds = [float(np.interp(sink, pull[rising], volts[rising])) for sink in sinks]
    return {"trip_v": trip, "node_pf": node * 1e12, "kick_pf": kick * 1e12,
            "thresholds_mv": [1e3 * value for value in thresholds]}


# ------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------

def sources():
    return sorted(os.path.join(MODEL, name) for name in os.listdir(MODEL) if name.endswith(".sv"))


def compile_model(workdir, bench):
    binary = os.path.join(workdir, f"{bench}.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", binary,
                    os.path.join(MODEL, "tb", f"{bench}.sv"),
                    os.path.join(MODEL, "tb", "input_noise.sv"), *sources()],
                   check=True, cwd=workdir)
    return binary


def run_model(workdir, binary, args, log_name):
    with open(os.path.join(workdir, log_name), "w") as log:
        return subprocess.Popen(["vvp", "-n", binary, *args], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)


def finished(workdir, job, log_name):
    status = job.wait()
    with open(os.path.join(workdir, log_name)) as handle:
        text = handle.read()
    if status != 0 or "FATAL" in text:
        raise SystemExit(f"model run failed; see {log_name}")
    return text


# ------------------------------------------------------------------
# Block runs and parameters, shared by the model benches
# ------------------------------------------------------------------

def block_runs(workdir, vdd, chain=True):
    """Run the block decks, and the transistor chain if asked; return the logs."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist_file = os.environ["SIGNOFF_NETLIST"]
    with open(netlist_file) as handle:
        netlist = handle.read()
    with open(os.path.join(workdir, "demod_probe.spice"), "w") as handle:
        handle.write("\n".join(decks.demod_probe(subckt(netlist, "ask_demod"))) + "\n")
    parts = range(decks.PARTS)
    runs = {f"stage_{variant}_{part}": decks.stage_deck(variant, vdd, header, netlist_file, part)
            for variant in STAGES for part in parts}
    if chain:
        runs.update({f"chain_{part}": decks.chain_deck(vdd, header, netlist_file, legs.ROOT, part)
                     for part in parts})
    runs["error"] = decks.error_deck(vdd, header, netlist_file)
    runs["peak"] = decks.peak_deck(vdd, header, netlist_file)
    runs["demod"] = decks.demod_deck(vdd, header, netlist_file)
    logs = legs.run(runs)

    # the parts joined in grid order: each stage's standard output and AC
    # rows into one file each, and the chain's log
    for variant in STAGES:
        for name, suffix in ((f"stage_{variant}", ".log"), (f"{variant}_ac", ".txt")):
            with open(os.path.join(workdir, name + suffix), "w") as joined:
                for part in parts:
                    with open(os.path.join(workdir, f"{name}_{part}{suffix}")) as handle:
                        joined.write(handle.read())
    if chain:
        logs["chain"] = "".join(logs[f"chain_{part}"] for part in parts)
    return logs


def parameters(workdir, vdd):
    """Write every parameter file under workdir/params; return the figures."""
    params = os.path.join(workdir, "params")
    os.makedirs(params, exist_ok=True)
    _, points = stage_parameters(workdir, params)
    loop = error_parameters(workdir, params, points, vdd)
    figures = {"cload_pf": loop["cload_f"] * 1e12, "vctrl_start_mv": loop["vctrl_start"] * 1e3}
    transmission = float(np.loadtxt(os.path.join(params, "hpf_detector.txt"), skiprows=1)[-1, 1])
    figures.update(peak_parameters(workdir, params, transmission))
    demod = demod_parameters(workdir, params, vdd)
    for code, value in enumerate(demod.pop("thresholds_mv")):
        figures[f"demod_code{code}_mv"] = value
    figures.update(demod)
    return params, points, figures


def clamp_vctrl(points):
    """First VCTRL at which bias_gen's clamp sinks a tenth of its largest current."""
    sinking = np.nonzero(points[:, 1] < 0.1 * points[:, 1].min())[0]
    if len(sinking) == 0 or points[:, 1].min() >= 0:
        raise SystemExit("bias_gen's clamp sinks no current on VCTRL")
    return float(points[sinking[0], 0])


# Boltzmann constant for the resistor check
BOLTZMANN = 1.380649e-23


def noise_density(workdir, vdd, vctrl):
    """Input-referred noise at 6 MHz of the chain at vctrl, in V/rtHz.

    The run also checks that an rppd alone shows its thermal noise, as the
    chain's figure counts on the load resistors' share.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    logs = legs.run({"noise": decks.noise_deck(vdd, header, netlist, legs.ROOT, vctrl),
                     "resistor": decks.resistor_deck(header, netlist)})
    log = logs["resistor"]
    ohms = legs.echoed(log, "rt_ohm")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ratio = legs.echoed(log, "rt_density") / math.sqrt(4 * BOLTZMANN * kelvin * ohms)
    if not 0.8 < ratio < 1.25:
        raise SystemExit(f"an rppd shows {ratio:.3g} of its thermal noise in .noise")
    data = np.loadtxt(os.path.join(workdir, "noise_chain.txt"))
    return float(np.exp(np.interp(math.log(fit.CARRIER_HZ), np.log(data[:, 0]), np.log(data[:, 1])))), ratio


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs, the transistor chain and the parameters
    logs = block_runs(workdir, vdd)
    params, points, figures = parameters(workdir, vdd)
    compare = decks.compare_grid(vdd)
    with open(os.path.join(params, "compare.txt"), "w") as handle:
        handle.write(f"{compare.size}\n" + "".join(f"{value:.6f}\n" for value in compare))

    # the chain's input-referred noise at the clamp, for the idle legs
    density, _ = noise_density(workdir, vdd, clamp_vctrl(points))

    # model runs: the chain at the comparison points, the loop legs, the idle
    gain_binary = compile_model(workdir, "model_gain_tb")
    run_binary = compile_model(workdir, "model_run_tb")
    jobs = {"gain": run_model(workdir, gain_binary, [f"+params={params}"], "model_gain.log")}
    for leg, (amplitude, factor) in LEGS.items():
        jobs[leg] = run_model(workdir, run_binary, [
            f"+params={params}", f"+amplitude={amplitude}", f"+factor={factor}",
            f"+step={LEG_STEP}", f"+back={LEG_BACK}", f"+end={LEG_END}",
            f"+out=model_{leg}.txt"], f"model_{leg}.log")
    noisy = [f"+params={params}", f"+noise={density}", f"+seed={NOISE_SEED}", f"+end={IDLE_END}",
             "+record=1e-7"]
    jobs["idle"] = run_model(workdir, run_binary, noisy + ["+out=model_idle.txt"], "model_idle.log")
    jobs["climb"] = run_model(workdir, run_binary, noisy + [
        f"+amplitude={LEGS['200'][0]}", f"+off={CLIMB_OFF}", "+out=model_climb.txt"], "model_climb.log")
    texts = {name: finished(workdir, job, f"model_{name}.log") for name, job in jobs.items()}

    # gain at 6 MHz: model against the transistor chain
    model_points = [line.split()[1:] for line in texts["gain"].splitlines() if line.startswith("model ")]
    chain_points = [line.split()[1:] for line in logs["chain"].splitlines() if line.startswith("chain ")]
    model_db = np.array([float(gain) for _, gain in model_points])
    chain_db = np.array([float(gain) for _, gain in chain_points])
    if len(model_db) != compare.size or len(chain_db) != compare.size:
        raise SystemExit("model or chain did not give a gain at every comparison point")
    error, where = fit.gain_error(compare, model_db, chain_db)
    with open(os.path.join(workdir, "model_gain.txt"), "w") as handle:
        handle.write("vctrl model_db chain_db\n")
        for row in zip(compare, model_db, chain_db):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")

    # loop legs on the model
    levels, settle = {}, []
    for leg, (amplitude, factor) in LEGS.items():
        rows = np.loadtxt(os.path.join(workdir, f"model_{leg}.txt"), skiprows=1)
        t_env, env = m.envelope(rows[:, 0], rows[:, 1], fit.CARRIER_HZ)
        before = m.settled(t_env, env, LEG_STEP)
        levels[leg] = before
        settle.append(m.settling_time(t_env, env, LEG_STEP, LEG_BACK, before))
        settle.append(m.settling_time(t_env, env, LEG_BACK, LEG_END, before))
        print(f"model_vout_{leg}_mvpp = {before * 1e3:.6g}")
        print(f"model_vctrl_{leg}_mv = {1e3 * fit.mean_between(rows[:, 0], rows[:, 2], LEG_STEP - 5e-6, LEG_STEP):.6g}")

    # idle in noise: VCTRL's level, and the climb to it after a carrier
    idle = np.loadtxt(os.path.join(workdir, "model_idle.txt"), skiprows=1)
    climb = np.loadtxt(os.path.join(workdir, "model_climb.txt"), skiprows=1)
    idle_vctrl = fit.mean_between(idle[:, 0], idle[:, 2], IDLE_END - IDLE_SPAN, IDLE_END)
    climb_s = fit.entry_time(climb[:, 0], climb[:, 2], CLIMB_OFF, idle_vctrl, CLIMB_BAND, IDLE_SPAN)
    print(f"noise_nv = {density * 1e9:.6g}")
    print(f"idle_vctrl_mv = {idle_vctrl * 1e3:.6g}")
    print(f"idle_vpk_mv = {1e3 * fit.mean_between(idle[:, 0], idle[:, 3], IDLE_END - IDLE_SPAN, IDLE_END):.6g}")
    print(f"idle_climb_us = {climb_s * 1e6:.6g}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_window_db = {m.window_db(list(levels.values())):.6g}")
    print(f"model_settle_us = {max(settle) * 1e6:.6g}")
    print(f"gain_error_vctrl_mv = {where * 1e3:.6g}")
    print(f"gain_error_db = {error:.6g}")


if __name__ == "__main__":
    main()
