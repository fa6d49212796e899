# ------------------------------------------------------------------
# error_amp.py
# Device list of the error_amp schematic
# ------------------------------------------------------------------
from schematic import C, CP, N, P, R, SECTION

TITLE = "Loop OTA with slew boost"

PORTS = [
    ("VDD", "io"),
    ("VSS", "io"),
    ("VPK", "in"),
    ("VREF", "in"),
    ("IB", "in"),
    ("VCTRL", "out"),
]

DEVICES = [
    N("MB0", "IB", "IB", "VSS", "2u", "4u", 4,
      "IB diode, 0.25 uA per finger"),
    N("MB1", "PBIAS", "IB", "VSS", "0.5u", "4u", 1,
      "PMOS reference 0.25 uA"),
    P("MP0", "PBIAS", "PBIAS", "VDD", "2u", "4u", 2,
      "PMOS reference diode"),
    P("MT", "CTAIL", "PBIAS", "VDD", "4u", "4u", 4,
      "tail 0.5 uA"),
    P("MA", "DA", "VPK", "CTAIL", "4u", "2u", 2,
      "input, weak inversion"),
    P("MB", "DB", "VREF", "CTAIL", "4u", "2u", 2,
      "input, weak inversion"),
    N("MLA", "DA", "DA", "VSS", "5u", "4u", 10,
      "load, 10 to 1 mirror sets Gm"),
    N("MLB", "DB", "DB", "VSS", "5u", "4u", 10,
      "load, 10 to 1 mirror sets Gm"),
    N("MOB", "VCTRL", "DB", "VSS", "0.5u", "4u", 1,
      "output sink"),
    N("MCA", "PDIO", "DA", "VSS", "0.5u", "4u", 1,
      "copy to output source"),
    P("MPD", "PDIO", "PDIO", "VDD", "1u", "4u", 1,
      "output mirror"),
    P("MPO", "VCTRL", "PDIO", "VDD", "1u", "4u", 1,
      "output source"),
    N("MZAC", "BSTD", "DA", "VSS", "1u", "4u", 2,
      "boost sense, one fifth of DA"),
    P("MIZA", "BSTD", "PBIAS", "VDD", "0.5u", "20u", 1,
      "boost threshold, about 50 mV"),
    N("MZA", "BSTD", "BSTD", "VSS", "0.5u", "1u", 1,
      "boost diode"),
    N("MKA", "VCTRL", "BSTD", "VSS", "0.5u", "4u", 1,
      "boost sink, 1:4, slow enough for the release to follow"),
    N("MZBC", "BSTU", "DB", "VSS", "4u", "4u", 2,
      "boost sense, 4/5 of DB, so a 6 dB step down stays linear"),
    P("MIZB", "BSTU", "PBIAS", "VDD", "0.5u", "20u", 1,
      "boost threshold, about 100 mV with MZBC"),
    N("MZB", "BSTU", "BSTU", "VSS", "0.5u", "1u", 1,
      "boost diode"),
    N("MKB", "BSTP", "BSTU", "VSS", "2u", "1u", 1,
      "boost level shift to PMOS"),
    P("MKP", "BSTP", "BSTP", "VDD", "1u", "1u", 1,
      "boost mirror"),
    P("MKPO", "VCTRL", "BSTP", "VDD", "3u", "1u", 3,
      "boost source"),
    C("CL", "VCTRL", "VSS", "82e-6", "82e-6",
      "loop capacitor 10 pF"),
]
