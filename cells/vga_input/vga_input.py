# ------------------------------------------------------------------
# vga_input.py
# Device list of the vga_input schematic
# ------------------------------------------------------------------
from schematic import C, CP, N, P, R, SECTION

TITLE = "VGA input stage, large pair for offset"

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

DEVICES = [
    N("M1", "OUTN", "INP", "SP", "40u", "2u", 8,
      "input pair, 80 um2 for offset, common-centroid"),
    N("M2", "OUTP", "INN", "SN", "40u", "2u", 8,
      "input pair, 80 um2 for offset, common-centroid"),
    N("M3", "SP", "NB", "VSS", "22u", "2u", 11,
      "tail, 11 units at NB, each 2u/2u for matching"),
    N("M4", "SN", "NB", "VSS", "22u", "2u", 11,
      "tail, 11 units at NB, each 2u/2u for matching"),
    N("M5", "SP", "VG", "SN", "8u", "1u", 2,
      "main triode, Gs over 4 gm at VG top at ss_hot"),
    N("M6", "SP", "VGC", "SX", "4u", "1u", 1,
      "cancelling pair, low overdrive, expands as M1 compresses"),
    N("M7", "SX", "VGC", "SN", "4u", "1u", 1,
      "cancelling pair, second half"),
    P("M8", "OUTP", "cmfb", "VDD", "33u", "2u", 11,
      "PMOS load, 11 fingers, carries the tail current"),
    P("M9", "OUTN", "cmfb", "VDD", "33u", "2u", 11,
      "PMOS load, 11 fingers, carries the tail current"),
    R("R1", "OUTP", "CM", "0.5e-6", "25u",
      "Rd/2 differential load, CM sense"),
    R("R2", "CM", "OUTN", "0.5e-6", "25u",
      "Rd/2 differential load, CM sense"),
    P("M10", "cmfb", "cmfb", "VDD", "6u", "2u", 2,
      "CMFB diode, 2 fingers against the load fingers"),
    N("M11", "VDD", "CM", "SC1", "4u", "1u", 2,
      "CMFB pair, CM sense side"),
    N("M12", "cmfb", "VCM", "SC2", "4u", "1u", 2,
      "CMFB pair, reference side drives the diode"),
    N("M13", "SC1", "NB", "VSS", "4u", "2u", 2,
      "CMFB tail, 2 units"),
    N("M14", "SC2", "NB", "VSS", "4u", "2u", 2,
      "CMFB tail, 2 units"),
    R("R3", "SC1", "SC2", "0.5e-6", "300u",
      "degenerates the CMFB pair, sets the CM loop crossover"),
    CP("C1", "OUTP", "VSS", "5f",
      "output wire"),
    CP("C2", "OUTN", "VSS", "5f",
      "output wire"),
    CP("C3", "SP", "VSS", "3f",
      "source wire"),
    CP("C4", "SN", "VSS", "3f",
      "source wire"),
]
