# ------------------------------------------------------------------
# hpf.py
# Device list of the hpf schematic
# ------------------------------------------------------------------
from schematic import C, CP, N, P, R, SECTION

TITLE = "High-pass coupling between VGA stages"

PORTS = [
    ("VSS", "io"),
    ("INP", "in"),
    ("INN", "in"),
    ("OUTP", "out"),
    ("OUTN", "out"),
    ("VCM", "in"),
]

DEVICES = [
    C("C1", "INP", "OUTP", "36.5e-6", "36.5e-6",
      "2 pF series, over 10 times the next input"),
    C("C2", "INN", "OUTN", "36.5e-6", "36.5e-6",
      "2 pF series, over 10 times the next input"),
    R("R1", "OUTP", "VCM", "0.5e-6", "1040e-6",
      "530 kOhm shunt, 150 kHz corner with C1"),
    R("R2", "OUTN", "VCM", "0.5e-6", "1040e-6",
      "530 kOhm shunt, 150 kHz corner with C2"),
]
