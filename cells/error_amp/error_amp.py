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

    # Both boosts are referred to VREF by rppd dividers, so their thresholds
    # keep their place against the regulated level over temperature.
    SECTION("Upward boost, VPK under 0.12 VREF"),
    R("RF1", "VREF", "VFR", "0.5e-6", "1725e-6",
      "top of the VREF divider, 880 kOhm, loads VREF by 1 %"),
    R("RF2", "VFR", "VSS", "0.5e-6", "235e-6",
      "bottom of the VREF divider, 120 kOhm"),
    P("MUT", "UTAIL", "PBIAS", "VDD", "2u", "4u", 2,
      "comparator tail 0.25 uA"),
    P("MUA", "UOUT", "VPK", "UTAIL", "4u", "2u", 2,
      "comparator input, area for offset"),
    P("MUB", "UDIO", "VFR", "UTAIL", "4u", "2u", 2,
      "comparator input, area for offset"),
    N("MUL1", "UDIO", "UDIO", "VSS", "2u", "4u", 2,
      "comparator load, area for offset"),
    N("MUL2", "UOUT", "UDIO", "VSS", "2u", "4u", 2,
      "comparator load, area for offset"),
    N("MUI", "USRC", "IB", "VSS", "0.5u", "4u", 1,
      "boost current 0.25 uA, slow enough to limit idle windup"),
    N("MUS", "BSTP", "UOUT", "USRC", "1u", "0.5u", 1,
      "boost switch"),
    P("MUP", "BSTP", "BSTP", "VDD", "2u", "1u", 1,
      "boost mirror"),
    P("MUPO", "VCTRL", "BSTP", "VDD", "2u", "1u", 1,
      "boost source, 0.25 uA or 25 mV/us"),

    SECTION("Downward boost, VPK over 2.2 VREF"),
    R("RD1", "VPK", "VPKD", "0.5e-6", "1045e-6",
      "top of the VPK divider, 545 kOhm, part of the readout load"),
    R("RD2", "VPKD", "VSS", "0.5e-6", "873e-6",
      "bottom of the VPK divider, 455 kOhm"),
    P("MDT", "DTAIL", "PBIAS", "VDD", "2u", "4u", 2,
      "comparator tail 0.25 uA"),
    P("MDA", "DDIO", "VPKD", "DTAIL", "4u", "2u", 2,
      "comparator input, area for offset"),
    P("MDB", "DOUT", "VREF", "DTAIL", "4u", "2u", 2,
      "comparator input, area for offset"),
    N("MDL1", "DDIO", "DDIO", "VSS", "2u", "4u", 2,
      "comparator load, area for offset"),
    N("MDL2", "DOUT", "DDIO", "VSS", "2u", "4u", 2,
      "comparator load, area for offset"),
    N("MDS", "VCTRL", "DOUT", "DSNK", "1u", "0.5u", 1,
      "boost switch"),
    N("MDI", "DSNK", "IB", "VSS", "1u", "4u", 2,
      "bounded down-slew 0.5 uA, 50 mV/us"),

    SECTION("Loop capacitor"),
    C("CL", "VCTRL", "VSS", "82e-6", "82e-6",
      "loop capacitor 10 pF"),
]
