# ------------------------------------------------------------------
# im3_post.py
# Two-tone IM3 of the im3 legs, held and loop closed
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

F1_HZ = 5.9e6
F2_HZ = 6.1e6

# records: (file prefix, first, last) in seconds of each transient
HELD      = ("im3", 14.5e-6, 35e-6)
LOOP      = ("im3_loop", 49.5e-6, 70e-6)
LEGS      = "abc"


def record(run, kind):
    prefix, start, stop = kind
    result = {}
    for leg in LEGS:
        data = m.read_wrdata(os.path.join(run, f"{prefix}_{leg}.txt"), ["v(dif)", "v(vctrl)"])
        time = data["time"]
        window = (time >= start) & (time <= stop)
        result[leg] = {
            "im3": m.im3_dbc(time, data["v(dif)"], F1_HZ, F2_HZ, start, stop),
            "mvpp": 1e3 * float(data["v(dif)"][window].max() - data["v(dif)"][window].min()),
            "vctrl": float(data["v(vctrl)"][window].mean()),
        }
    return result


def figures(run):
    held = record(run, HELD)
    loop = record(run, LOOP)

    for leg in LEGS:
        print(f"im3_{leg}_dbc = {held[leg]['im3']:.6g}")
        print(f"im3_loop_{leg}_dbc = {loop[leg]['im3']:.6g}")
        print(f"out_{leg}_mvpp = {held[leg]['mvpp']:.6g}")
        print(f"out_loop_{leg}_mvpp = {loop[leg]['mvpp']:.6g}")
        print(f"vctrl_{leg}_v = {held[leg]['vctrl']:.6g}")
    print(f"im3_dbc = {max(held[leg]['im3'] for leg in LEGS):.6g}")
    print(f"im3_loop_dbc = {max(loop[leg]['im3'] for leg in LEGS):.6g}")
