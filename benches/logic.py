#!/usr/bin/env python3
# ------------------------------------------------------------------
# logic.py
# thr_search: reset test and self-checking bench on the model
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_post  # noqa: E402
import legs  # noqa: E402
import model  # noqa: E402
import stimulus  # noqa: E402

SEED = 7

# case: (carrier peak amplitude, noise on). With the chain's own noise the
# model's DOUT is high at every code at idle, so the cases that force DOUT
# run without noise, where only the forcing makes a code noisy.
CASES = {
    "nominal":  (0.0, True),
    "low_high": (0.0, False),
    "all_high": (0.0, False),
    "pulses":   (0.0, False),
    "climbing": (0.1, True),
    "pattern":  (1e-3, True),
}


def reset_test(workdir):
    """Icarus reset test of thr_search; the count of unknown output bits."""
    result = subprocess.run(["sh", os.path.join(legs.ROOT, "logic", "run.sh"), "reset"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": workdir})
    if result.returncode != 0:
        raise SystemExit(f"reset test did not run: {result.stderr.strip()}")
    return legs.echoed(result.stdout, "unknown_outputs")


def compile_bench(workdir):
    binary = os.path.join(workdir, "thr_search_model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "thr_search_model_tb", "-o", binary,
                    os.path.join(legs.ROOT, "logic", "thr_search_model_tb.sv"),
                    os.path.join(legs.ROOT, "logic", "thr_search.sv"),
                    os.path.join(model.MODEL, "tb", "input_noise.sv"), *model.sources()],
                   check=True, cwd=workdir)
    return binary


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    unknown = reset_test(workdir)

    # the model's parameters and the chain's noise at the clamp
    model.block_runs(workdir, vdd, chain=False)
    params, points, _ = model.parameters(workdir, vdd)
    density, _ = model.noise_density(workdir, vdd, model.clamp_vctrl(points))
    with open(os.path.join(workdir, "pattern_bits.txt"), "w") as handle:
        handle.write("\n".join(str(bit) for bit in stimulus.bits()) + "\n")

    # every case at once, one Icarus run each
    binary = compile_bench(workdir)
    jobs = {}
    for case, (carrier, noisy) in CASES.items():
        args = [f"+params={params}", f"+case={case}", f"+seed={SEED}",
                f"+noise={density if noisy else 0.0}", f"+carrier={carrier}",
                f"+out=logic_{case}.txt", "+pattern=pattern_bits.txt",
                f"+pattern_at={stimulus.PREAMBLE_S}"]
        jobs[case] = model.run_model(workdir, binary, args, f"logic_{case}.log")
    failures = 0
    for case, job in jobs.items():
        text = model.finished(workdir, job, f"logic_{case}.log")
        count = int(legs.echoed(text, "failures"))
        print(f"failures_{case} = {count}")
        failures += count

    # the chosen code receives the pattern on the model
    rows = np.loadtxt(os.path.join(workdir, "logic_pattern.txt"), skiprows=1)
    _, correct = channel_post.received(rows[:, 0], rows[:, 1] * vdd, vdd, edge_s=0.0)
    print(f"pattern_bits_correct = {correct}")
    failures += len(stimulus.PATTERN) - correct

    print(f"noise_nv = {density * 1e9:.6g}")
    print(f"unknown_outputs = {unknown:.6g}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
