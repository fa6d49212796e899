# ------------------------------------------------------------------
# im3_post.py
# Two-tone IM3 of the im3 bench from its waveforms
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

F1_HZ    = 5.9e6
F2_HZ    = 6.1e6
START_S  = 75e-6
STOP_S   = 95e-6


def main():
    run = os.environ["SIGNOFF_DIR"]
    names = ["v(dif_a)", "v(dif_b)", "v(dif_c)"]
    data = m.read_wrdata(os.path.join(run, "im3.txt"), names)
    worst = None
    for leg, name in zip("abc", names):
        im3 = m.im3_dbc(data["time"], data[name], F1_HZ, F2_HZ, START_S, STOP_S)
        print(f"im3_{leg}_dbc = {im3:.6g}")
        worst = im3 if worst is None else max(worst, im3)
    print(f"im3_dbc = {worst:.6g}")


if __name__ == "__main__":
    main()
