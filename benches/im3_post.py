# ------------------------------------------------------------------
# im3_post.py
# Two-tone IM3 of the im3 bench, held and loop closed
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

F1_HZ = 5.9e6
F2_HZ = 6.1e6

# records: (file, first, last) in seconds of each transient
HELD      = ("im3.txt", 14.5e-6, 35e-6)
LOOP      = ("im3_loop.txt", 49.5e-6, 70e-6)
LEGS      = "abc"


def figures(run, record):
    name, start, stop = record
    outputs = [f"v(dif_{leg})" for leg in LEGS]
    controls = [f"v(vctrl_{leg})" for leg in LEGS]
    data = m.read_wrdata(os.path.join(run, name), outputs + controls)
    time = data["time"]
    window = (time >= start) & (time <= stop)
    result = {}
    for leg, output, control in zip(LEGS, outputs, controls):
        result[leg] = {
            "im3": m.im3_dbc(time, data[output], F1_HZ, F2_HZ, start, stop),
            "mvpp": 1e3 * float(data[output][window].max() - data[output][window].min()),
            "vctrl": float(data[control][window].mean()),
        }
    return result


def main():
    run = os.environ["SIGNOFF_DIR"]
    held = figures(run, HELD)
    loop = figures(run, LOOP)

    for leg in LEGS:
        print(f"im3_{leg}_dbc = {held[leg]['im3']:.6g}")
        print(f"im3_loop_{leg}_dbc = {loop[leg]['im3']:.6g}")
        print(f"out_{leg}_mvpp = {held[leg]['mvpp']:.6g}")
        print(f"out_loop_{leg}_mvpp = {loop[leg]['mvpp']:.6g}")
        print(f"vctrl_{leg}_v = {held[leg]['vctrl']:.6g}")
    print(f"im3_dbc = {max(held[leg]['im3'] for leg in LEGS):.6g}")
    print(f"im3_loop_dbc = {max(loop[leg]['im3'] for leg in LEGS):.6g}")


if __name__ == "__main__":
    main()
