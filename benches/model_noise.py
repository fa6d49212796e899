#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_noise.py
# Model with the chain's noise: 1000 bits at 1 mVpp, idle per code
# ------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import channel_post  # noqa: E402
import model  # noqa: E402
import stimulus  # noqa: E402
from measure import modelfit as fit  # noqa: E402

AMPLITUDE   = 0.5e-3
BITS        = 1000
LONGEST_RUN = 4
PATTERN_SEED = 5
NOISE_SEED  = 13
RECORD_S    = 10e-9
IDLE_END    = 300e-6
IDLE_SPAN   = 200e-6


def pattern(count, longest, seed):
    """Seeded random bits with no run of equal bits longer than longest."""
    generator = np.random.default_rng(seed)
    bits = []
    while len(bits) < count:
        bit = int(generator.integers(2))
        if len(bits) >= longest and all(b == bit for b in bits[-longest:]):
            bit = 1 - bit
        bits.append(bit)
    return bits


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    model.block_runs(workdir, vdd, chain=False)
    params, points, _ = model.parameters(workdir, vdd)
    density, ratio = model.noise_density(workdir, vdd, model.clamp_vctrl(points))

    bits = pattern(BITS, LONGEST_RUN, PATTERN_SEED)
    with open(os.path.join(workdir, "model_bits.txt"), "w") as handle:
        handle.write("\n".join(str(bit) for bit in stimulus.PREAMBLE + bits) + "\n")
    end = stimulus.PREAMBLE_S + (len(stimulus.PREAMBLE) + BITS + 2) * stimulus.BIT_S

    # the pattern, and the idle with no carrier at each code
    binary = model.compile_model(workdir, "model_run_tb")
    noisy = [f"+params={params}", f"+noise={density}", f"+seed={NOISE_SEED}"]
    jobs = {"pattern": model.run_model(workdir, binary, noisy + [
        f"+amplitude={AMPLITUDE}", "+pattern=model_bits.txt", f"+pattern_at={stimulus.PREAMBLE_S}",
        f"+end={end}", f"+record={RECORD_S}", "+out=noise_pattern.txt"], "noise_pattern.log")}
    for code in range(8):
        jobs[code] = model.run_model(workdir, binary, noisy + [
            f"+code={code}", f"+end={IDLE_END}", "+record=2e-9", f"+out=noise_idle_{code}.txt"],
            f"noise_idle_{code}.log")
    for name, job in jobs.items():
        model.finished(workdir, job, f"noise_{'pattern' if name == 'pattern' else f'idle_{name}'}.log")

    rows = np.loadtxt(os.path.join(workdir, "noise_pattern.txt"), skiprows=1)
    # the model keys its carrier with no edge time
    _, correct = channel_post.received(rows[:, 0], rows[:, 4] * vdd, vdd, bits, 0.0)
    errors = len(bits) - correct
    for code in range(8):
        idle = np.loadtxt(os.path.join(workdir, f"noise_idle_{code}.txt"), skiprows=1)
        begin = IDLE_END - IDLE_SPAN
        high = fit.mean_between(idle[:, 0], idle[:, 4], begin, IDLE_END) * IDLE_SPAN
        print(f"idle_dout_high_code{code}_us = {high * 1e6:.6g}")
        if code == 4:
            print(f"idle_vctrl_mv = {1e3 * fit.mean_between(idle[:, 0], idle[:, 2], begin, IDLE_END):.6g}")
            print(f"idle_vpk_mv = {1e3 * fit.mean_between(idle[:, 0], idle[:, 3], begin, IDLE_END):.6g}")
    print(f"rppd_noise_ratio = {ratio:.6g}")
    print(f"noise_nv = {density * 1e9:.6g}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    main()
