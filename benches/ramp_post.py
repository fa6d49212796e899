# ------------------------------------------------------------------
# ramp_post.py
# Acquisition of the ramp bench after each supply ramp
# ------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import agcmeas as m  # noqa: E402

CARRIER_HZ = 6e6
END_S      = 250e-6
SETTLE_S   = 5e-6
WINDOW_S   = 100e-6
RAMPS      = {"s": 10e-6, "l": 100e-6}


def main():
    run = os.environ["SIGNOFF_DIR"]
    names = [f"v(dif_{leg})" for leg in RAMPS]
    data = m.read_wrdata(os.path.join(run, "ramp.txt"), names)
    for leg, ramp in RAMPS.items():
        t_env, env = m.envelope(data["time"], data[f"v(dif_{leg})"], CARRIER_HZ)

        # reference: the same leg, settled at the end of the run
        reference = m.settled(t_env, env, END_S, SETTLE_S)
        print(f"out_{leg}_mvpp = {reference * 1e3:.6g}")
        tag = f"{int(round(ramp * 1e6))}"
        try:
            acquire = m.startup_time(t_env, env, ramp, ramp + WINDOW_S, reference)
            print(f"acquire_ramp{tag}_us = {acquire * 1e6:.6g}")
        except m.Unsettled as error:
            print(f"no figure acquire_ramp{tag}_us: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()
