# ------------------------------------------------------------------
# plot_datasheet.py
# Datasheet plots from one sign-off run folder
# ------------------------------------------------------------------
"""Writes the datasheet's PNGs from the bench folders of one run.

    python3 doc/plot_datasheet.py RUN_FOLDER doc/plots
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import stimulus as s  # noqa: E402

SIZE_IN  = (7.0, 4.2)
DPI      = 100
CORNERS  = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS  = {"tt": "C0", "ss_hot": "C3", "ss_cold": "C2", "ff_cold": "C1"}

# channel legs and model legs by input level (mVpp)
CHANNEL_LEGS = {"a": 2, "b": 20, "c": 200}
MODEL_LEGS   = (2, 20, 200)
MODEL_STEP_S = 60e-6

GAIN_FLOOR_DB = -5

STEP_BEFORE_S = 20e-6
STEP_AFTER_S  = 40e-6
IM3_LIMIT_DBC = -40


class Missing(Exception):
    """A file or figure that a plot needs is not in the run folder."""


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

def bench_folder(run, bench):
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise Missing(f"no folder {folder}")
    return folder


def corners(run, bench):
    """Corner folders of a bench, signed-off corners first."""
    folder = bench_folder(run, bench)
    found = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not found:
        raise Missing(f"no corner folder in {folder}")
    return [c for c in CORNERS if c in found] + [c for c in found if c not in CORNERS]


def need(path):
    if not os.path.isfile(path):
        raise Missing(f"no file {path}")
    return path


def table(path, header):
    """Numbers under a header line of whitespace-separated names."""
    with open(need(path)) as handle:
        first = handle.readline().split()
    if first != header:
        raise Missing(f"{path}: header {' '.join(first)!r}, expected {' '.join(header)!r}")
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise Missing(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    return rows


def wrdata(path, names):
    try:
        return m.read_wrdata(need(path), names)
    except ValueError as error:
        raise Missing(str(error)) from None


def logged(path, names):
    """Figures printed as 'name = number' lines in a command log."""
    values = {}
    with open(need(path)) as handle:
        for line in handle:
            found = re.match(r"^(\w+) = (\S+)\s*$", line)
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    pass
    absent = [name for name in names if name not in values]
    if absent:
        raise Missing(f"{path}: no figure {', '.join(absent)}")
    return values


def corner_colour(corner):
    return COLOURS.get(corner, "0.4")


def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, out, name):
    path = os.path.join(out, name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(path)


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def gain_vctrl(run, out):
    fig, axes = figure()
    for corner in corners(run, "model"):
        rows = table(os.path.join(bench_folder(run, "model"), corner, "model_gain.txt"),
                     ["vctrl", "model_db", "chain_db"])
        colour = corner_colour(corner)
        axes.plot(rows[:, 0], rows[:, 2], color=colour, label=f"{corner}, transistors")
        axes.plot(rows[:, 0], rows[:, 1], color=colour, linestyle="--", label=f"{corner}, model")
    axes.axhline(GAIN_FLOOR_DB, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("Chain gain at 6 MHz (dB)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out, "gain_vctrl.png")


def model_level(path):
    """Settled model output (Vpp) over the 5 us before the model's step."""
    rows = table(path, ["time", "vout", "vctrl", "vpk", "dout"])
    t_env, env = m.envelope(rows[:, 0], rows[:, 1], s.CARRIER_HZ)
    return m.settled(t_env, env, MODEL_STEP_S, s.SETTLE_S)


def channel_envelope(run, corner, leg):
    data = wrdata(os.path.join(bench_folder(run, "channel"), corner, f"channel_{leg}.txt"),
                  ["v(dif)", "v(dout)", "v(vctrl)"])
    return m.envelope(data["time"], data["v(dif)"], s.CARRIER_HZ)


def regulation(run, out):
    fig, axes = figure()
    levels = list(CHANNEL_LEGS.values())
    for corner in corners(run, "channel"):
        settled = []
        for leg in CHANNEL_LEGS:
            t_env, env = channel_envelope(run, corner, leg)
            settled.append(1e3 * m.settled(t_env, env, s.steps(leg)[0], s.SETTLE_S))
        axes.plot(levels, settled, marker="o", color=corner_colour(corner), label=f"{corner}, transistors")
    for corner in corners(run, "model"):
        folder = os.path.join(bench_folder(run, "model"), corner)
        settled = [1e3 * model_level(os.path.join(folder, f"model_{level}.txt")) for level in MODEL_LEGS]
        axes.plot(MODEL_LEGS, settled, marker="o", linestyle="none", markerfacecolor="none",
                  color=corner_colour(corner), label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xticks(levels)
    axes.set_xticklabels([str(level) for level in levels])
    axes.set_xlabel("Input (mVpp)")
    axes.set_ylabel("Settled output (mVpp)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, out, "regulation.png")


def steps(run, out):
    # Leg a's first step follows the pattern, so each trace is cut at the
    # neighbouring event.
    fig, axes = figure()
    styles = ("-", "--")
    pattern_end = s.PATTERN_END_S
    for leg, level in CHANNEL_LEGS.items():
        t_env, env = channel_envelope(run, "tt", leg)
        step1, step2, end = s.steps(leg)
        start = pattern_end if leg == "a" else 0.0
        for order, (before, step, after) in enumerate(((start, step1, step2), (step1, step2, end))):
            reference = m.settled(t_env, env, step, s.SETTLE_S)
            shown = (t_env >= max(step - STEP_BEFORE_S, before)) & (t_env <= min(step + STEP_AFTER_S, after))
            with np.errstate(divide="ignore"):
                error_db = 20 * np.log10(env[shown] / reference)
            direction = "up" if (order == 0) == (leg != "c") else "down"
            axes.plot(1e6 * (t_env[shown] - step), error_db, linestyle=styles[order],
                      color=f"C{list(CHANNEL_LEGS).index(leg)}", linewidth=1.0,
                      label=f"{level} mVpp, step {direction}")
    for band in (-1, 1):
        axes.axhline(band, color="0.5", linestyle=":", linewidth=0.8)
    axes.margins(x=0)
    axes.set_xlabel("Time from the step (us)")
    axes.set_ylabel("Envelope against the level before the step (dB)")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    save(fig, out, "steps.png")


def typical_run(run, bench):
    """Folder of a bench's nominal run at tt, else of its first mismatch sample there.

    A bench judged only over mismatch samples has no nominal run, so the
    first sample stands in and the choice is printed.
    """
    folder = bench_folder(run, bench)
    if os.path.isdir(os.path.join(folder, "tt")):
        return os.path.join(folder, "tt")
    samples = [name for name in os.listdir(folder) if re.fullmatch(r"tt_sample_\d+", name)]
    if not samples:
        raise Missing(f"no tt folder and no tt sample in {folder}")
    first = min(samples, key=lambda name: int(name.rsplit("_", 1)[1]))
    print(f"{bench}: no nominal run at tt, {first} is plotted")
    return os.path.join(folder, first)


def pattern(run, out):
    data = wrdata(os.path.join(typical_run(run, "pattern"), "pattern.txt"), ["v(dout_a)", "v(dif_a)"])
    first = s.PREAMBLE_S - 2 * s.BIT_S
    last = s.PATTERN_S + (len(s.PATTERN) + 2) * s.BIT_S
    shown = (data["time"] >= first) & (data["time"] <= last)
    if not np.any(shown):
        raise Missing("pattern.txt does not reach the preamble")
    time_us = 1e6 * data["time"][shown]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                      gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time_us, 1e3 * data["v(dif_a)"][shown], color="C0", linewidth=0.4)
    top.set_ylabel("OUTP - OUTN (mV)")

    # input keying drawn beside DOUT
    dout = data["v(dout_a)"][shown]
    bits = s.bits()
    pattern_end = s.PATTERN_S + len(s.PATTERN) * s.BIT_S
    edges = [first] + [s.PREAMBLE_S + index * s.BIT_S for index in range(len(bits))] + [pattern_end, last]
    states = [1] + bits + [1, 1]
    high = float(dout.max())
    bottom.step([1e6 * edge for edge in edges], [state * high for state in states], where="post", color="0.6",
                linewidth=0.8, label="input carrier on")
    bottom.plot(time_us, dout, color="C3", linewidth=0.8, label="DOUT")
    bottom.set_ylabel("DOUT (V)")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    for axes in (top, bottom):
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.axvline(1e6 * s.PATTERN_S, color="0.5", linestyle=":", linewidth=0.8)
    bottom.set_xlim(1e6 * first, 1e6 * last)
    save(fig, out, "pattern.png")


def im3(run, out):
    names = [f"im3_{leg}_dbc" for leg in CHANNEL_LEGS] + [f"im3_loop_{leg}_dbc" for leg in CHANNEL_LEGS]
    values = logged(os.path.join(bench_folder(run, "im3"), "tt", "command.log"), names)
    levels = list(CHANNEL_LEGS.values())
    fig, axes = figure()
    axes.plot(levels, [values[f"im3_{leg}_dbc"] for leg in CHANNEL_LEGS], marker="o",
              color="C0", label="gain held at the settled VCTRL")
    axes.plot(levels, [values[f"im3_loop_{leg}_dbc"] for leg in CHANNEL_LEGS], marker="s",
              color="C3", label="loop closed")
    axes.axhline(IM3_LIMIT_DBC, color="0.5", linestyle=":", linewidth=0.8, label="stretch limit, gain held")
    axes.set_xscale("log")
    axes.set_xticks(levels)
    axes.set_xticklabels([str(level) for level in levels])
    axes.set_xlabel("Two-tone input, composite (mVpp)")
    axes.set_ylabel("IM3 (dBc)")
    axes.legend(fontsize=7)
    save(fig, out, "im3.png")


PLOTS = (gain_vctrl, regulation, steps, pattern, im3)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER")
    run, out = sys.argv[1:]
    if not os.path.isdir(os.path.join(run, "spec")):
        raise SystemExit(f"plot_datasheet: {run} holds no spec folder")
    os.makedirs(out, exist_ok=True)

    # every plot is tried, and each one that cannot be made is named
    failed = []
    for plot in PLOTS:
        try:
            plot(run, out)
        except (Missing, ValueError) as error:
            failed.append(plot.__name__)
            print(f"plot_datasheet: {plot.__name__}: {error}", file=sys.stderr)
    if failed:
        raise SystemExit(f"plot_datasheet: not made: {', '.join(failed)}")


if __name__ == "__main__":
    main()
