# ------------------------------------------------------------------
# vga_stage.py
# Device list of the vga_stage schematic
# ------------------------------------------------------------------
from schematic import CP, N, P, R

TITLE = "VGA stage 2 to 6, degenerated pair"

PORTS = [
    ("VDD", "io"),
    ("VSS", "io"),
    ("INP", "in"),
    ("INN", "in"),
    ("OUTP", "out"),
    ("OUTN", "out"),
    ("VG", "in"),
    ("VGC", "in"),
    ("NB", "in"),
    ("VCM", "in"),
]

# ------------------------------------------------------------------
# Sizes that differ between vga_input and vga_stage
# ------------------------------------------------------------------
SIZES = {
    "pair":       ("12u", "1.5u", 4, "input pair, 18 um2 for 1.5 mV offset budget"),
    "tail":       ("18u", "2u", 9, "tail, 9 units at NB, each 2u/2u for matching"),
    "load":       ("13.5u", "1u", 9, "PMOS load, 9 fingers, carries the tail current"),
    "rd_half":    "31.5u",
    "cmfb_diode": ("3u", "1u"),
    "cmfb_degen": "600u",
}


def devices(sizes, wires):
    pair_w, pair_l, pair_ng, pair_why = sizes["pair"]
    tail_w, tail_l, tail_ng, tail_why = sizes["tail"]
    load_w, load_l, load_ng, load_why = sizes["load"]
    diode_w, diode_l = sizes["cmfb_diode"]
    return [
        N("M1", "OUTN", "INP", "SP", pair_w, pair_l, pair_ng, pair_why),
        N("M2", "OUTP", "INN", "SN", pair_w, pair_l, pair_ng, pair_why),
        N("M3", "SP", "NB", "VSS", tail_w, tail_l, tail_ng, tail_why),
        N("M4", "SN", "NB", "VSS", tail_w, tail_l, tail_ng, tail_why),
        N("M5", "SP", "VG", "SN", "8u", "1u", 2,
          "main triode, Gs over 4 gm at VG top at ss_hot"),
        N("M6", "SP", "VGC", "SX", "2u", "2u", 1,
          "cancelling pair in strong inversion, its compression nulls "
          "the expansion of M5 below threshold"),
        N("M7", "SX", "VGC", "SN", "2u", "2u", 1,
          "cancelling pair, second half, 2u/4u in series sets a1 near 1 "
          "with M5 off"),
        P("M8", "OUTP", "cmfb", "VDD", load_w, load_l, load_ng, load_why),
        P("M9", "OUTN", "cmfb", "VDD", load_w, load_l, load_ng, load_why),
        R("R1", "OUTP", "CM", "0.5e-6", sizes["rd_half"],
          "Rd/2 differential load, CM sense"),
        R("R2", "CM", "OUTN", "0.5e-6", sizes["rd_half"],
          "Rd/2 differential load, CM sense"),
        P("M10", "cmfb", "cmfb", "VDD", diode_w, diode_l, 2,
          "CMFB diode, 2 fingers against the load fingers"),
        N("M11", "VDD", "CM", "SC1", "4u", "1u", 2,
          "CMFB pair, CM sense side"),
        N("M12", "cmfb", "VCM", "SC2", "4u", "1u", 2,
          "CMFB pair, reference side drives the diode"),
        N("M13", "SC1", "NB", "VSS", "4u", "2u", 2,
          "CMFB tail, 2 units"),
        N("M14", "SC2", "NB", "VSS", "4u", "2u", 2,
          "CMFB tail, 2 units"),
        R("R3", "SC1", "SC2", "0.5e-6", sizes["cmfb_degen"],
          "degenerates the CMFB pair, sets the CM loop crossover"),
    ] + wires


# estimated wire loads, only while a cell is not drawn
WIRES = [
    CP("C1", "OUTP", "VSS", "5f", "output wire"),
    CP("C2", "OUTN", "VSS", "5f", "output wire"),
    CP("C3", "SP", "VSS", "3f", "source wire"),
    CP("C4", "SN", "VSS", "3f", "source wire"),
]


DEVICES = devices(SIZES, [])
