#!/usr/bin/env python3
# ------------------------------------------------------------------
# supply.py
# Chain gain against supply with VCTRL held
# ------------------------------------------------------------------
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import legs  # noqa: E402

# leg: carrier peak amplitude for 2 and 200 mVpp
AMPLITUDES = {"lo": "1m", "hi": "100m"}

SUPPLY_STEP_V = 0.01
SETTLED_MV    = 2.0
# the legs regulate a 100:1 input range to one level; the held gains must
# show it within the specification's 3 dB window
RANGE_DB      = 40.0
WINDOW_DB     = 3.0

LEG = """Supply leg {leg}: settled control voltage
{includes}
.include {root}/benches/channel_leg.spice

* constant carrier, code 100
Vamp amp 0 {amplitude}
Vdd vdd 0 PWL(0 0 1u {{vdd}})
X vdd amp dif dout vctrl 0 0 vdd channel_leg

.option method=gear reltol=1e-3 rshunt=1e12
.save v(vctrl)

.control
tran 5n 45u 0 5n
meas tran early avg v(vctrl) from=35u to=40u
meas tran late avg v(vctrl) from=40u to=45u
let early_mv = early * 1e3
let late_mv = late * 1e3
echo "early_mv = $&early_mv"
echo "late_mv = $&late_mv"
.endc
.end
"""

HELD = """Supply step with VCTRL held at the settled points
{includes}

.param rsrc = 1k

* supply as nominal plus a step that alter sets
Vdd   vnom 0 {{vdd}}
Vstep vdd vnom 0
Ibias vdd ibias 10u
Vref  vref_src 0 0.185
Rref  vref_src vref 10k
Cvref vref 0 10p

* differential ac source, common mode from VCM
Vsig  sig 0 DC 0 AC 1
Ep    sp vcm sig 0 0.5
En    sn vcm sig 0 -0.5
Rp    sp inp {{rsrc}}
Rn    sn inn {{rsrc}}

Xdut  vdd 0 inp inn vref ibias 0 0 vdd dout outp outn vcm vctrl agc_channel

* VCTRL held, as its loop capacitor holds it against VSS
Vhold vctrl 0 0

* loads
Cp    outp 0 50f
Cn    outn 0 50f
Xload dout_load dout vdd 0 sg13g2_inv_1

.control
{points}.endc
.end
"""

POINT = """
* {leg} point
alter vhold dc = {vctrl}
alter vstep dc = 0
ac lin 1 6meg 6meg
let gain_db = real(db(v(outp) - v(outn)))
echo "gain_{leg}_db = $&gain_db"
op
let margin_mv = (@n.xdut.xbias.xm19.nsg13_lv_nmos[vds] - @n.xdut.xbias.xm19.nsg13_lv_nmos[vdss]) * 1e3
echo "tail_margin_{leg}_mv = $&margin_mv"
alter vstep dc = {step}
ac lin 1 6meg 6meg
let gain_db = real(db(v(outp) - v(outn)))
echo "gain_plus_{leg}_db = $&gain_db"
"""


def settled_mv(early, late, limit=SETTLED_MV):
    """The later of two window means of VCTRL in mV; None unless both are
    finite numbers that differ by less than limit."""
    values = (early, late)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        return None
    if abs(late - early) >= limit:
        return None
    return late


def worst_shift(shifts):
    """(leg, shift) of the largest gain change in magnitude, from
    {leg: shift in dB}; None if any shift is missing or not finite."""
    if not shifts:
        return None
    for value in shifts.values():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            return None
    leg = max(shifts, key=lambda name: abs(shifts[name]))
    return leg, shifts[leg]


def range_held(gain_lo, gain_hi, expected=RANGE_DB, window=WINDOW_DB):
    """True if the held gains span the legs' input range within the window."""
    return abs((gain_lo - gain_hi) - expected) <= window


def main():
    includes = legs.includes()
    decks = {f"supply_{leg}": LEG.format(leg=leg, amplitude=amplitude,
                                         includes=includes, root=legs.ROOT)
             for leg, amplitude in AMPLITUDES.items()}
    logs = legs.run(decks)

    vctrl = {}
    for leg in AMPLITUDES:
        log = logs[f"supply_{leg}"]
        early = legs.echoed(log, "early_mv")
        late = legs.echoed(log, "late_mv")
        print(f"vctrl_{leg}_drift_mv = {late - early:.6g}")
        vctrl[leg] = settled_mv(early, late)
        if vctrl[leg] is None:
            raise SystemExit(f"VCTRL of leg {leg} still moves: {early:.2f} then {late:.2f} mV")
        print(f"vctrl_{leg}_mv = {vctrl[leg]:.6g}")
    if vctrl["lo"] <= vctrl["hi"]:
        raise SystemExit("VCTRL at 2 mVpp is not above VCTRL at 200 mVpp; the loop does not regulate")

    points = "".join(POINT.format(leg=leg, vctrl=f"{vctrl[leg] / 1e3:.6f}", step=SUPPLY_STEP_V)
                     for leg in AMPLITUDES)
    held = legs.run({"supply_held": HELD.format(includes=includes, points=points)})["supply_held"]

    shifts, gains = {}, {}
    for leg in AMPLITUDES:
        gain = legs.echoed(held, f"gain_{leg}_db")
        plus = legs.echoed(held, f"gain_plus_{leg}_db")
        gains[leg] = gain
        shifts[leg] = plus - gain
        print(f"gain_{leg}_db = {gain:.6g}")
        print(f"gain_plus_{leg}_db = {plus:.6g}")
        print(f"shift_{leg}_db = {shifts[leg]:.6g}")
        print(f"tail_margin_{leg}_mv = {legs.echoed(held, f'tail_margin_{leg}_mv'):.6g}")

    print(f"gain_span_db = {gains['lo'] - gains['hi']:.6g}")
    if not range_held(gains["lo"], gains["hi"]):
        raise SystemExit("the held gains do not span the 2 to 200 mVpp range; the held points are not the legs'")

    worst = worst_shift(shifts)
    if worst is None:
        raise SystemExit("no gain shift for every point")
    print(f"gain_shift_db = {abs(worst[1]):.6g}")


if __name__ == "__main__":
    main()
