# ------------------------------------------------------------------
# pattern_post.py
# Bits received by the single-leg pattern bench
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import agcmeas as m  # noqa: E402
import channel_post  # noqa: E402


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = m.read_wrdata(os.path.join(run, "pattern.txt"), ["v(dout_a)"])
    latency, correct = channel_post.received(data["time"], data["v(dout_a)"], vdd)
    print(f"latency_ns = {latency * 1e9:.6g}")
    print(f"bits_correct = {correct}")


if __name__ == "__main__":
    main()
