# ------------------------------------------------------------------
# im3_compare.py
# IM3 record with and without the cancelling pair
# ------------------------------------------------------------------
import re
import sys

LEVELS = [("a", "2 mVpp"), ("b", "20 mVpp"), ("c", "200 mVpp")]


def read_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    product_log, variant_log, record = sys.argv[1:4]
    product = read_figures(product_log)
    variant = read_figures(variant_log)
    names = [f"im3_{leg}_dbc" for leg, _ in LEVELS] + ["im3_dbc", "im3_loop_dbc"]
    names += [f"out_{leg}_mvpp" for leg, _ in LEVELS]
    missing = [name for name in names if name not in product or name not in variant]
    if missing:
        raise SystemExit(f"no figure {', '.join(missing)} in the im3 runs")

    rows = [(f"{level}, gain held", f"im3_{leg}_dbc") for leg, level in LEVELS]
    rows += [("worst, gain held", "im3_dbc"), ("worst, loop closed", "im3_loop_dbc")]
    lines = [
        "Two-tone IM3 of the channel at tt (dBc), the schematic, with the",
        "cancelling pair (product) and without it (no_cancel variant).",
        "",
        f"{'Input':<22}{'product':>10}{'no_cancel':>12}{'improvement':>14}",
    ]
    for label, name in rows:
        gain = variant[name] - product[name]
        lines.append(f"{label:<22}{product[name]:>10.2f}{variant[name]:>12.2f}{gain:>14.2f}")

    lines += ["", "Output with the gain held (mVpp, composite peak to peak).", ""]
    lines.append(f"{'Input':<22}{'product':>10}{'no_cancel':>12}")
    for leg, level in LEVELS:
        name = f"out_{leg}_mvpp"
        lines.append(f"{level:<22}{product[name]:>10.0f}{variant[name]:>12.0f}")
    text = "\n".join(lines) + "\n"
    open(record, "w").write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
