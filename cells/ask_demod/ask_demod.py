# ------------------------------------------------------------------
# ask_demod.py
# Device list of the ask_demod schematic
# ------------------------------------------------------------------
from schematic import C, CP, N, P, R, SECTION

TITLE = "Double-differential ASK demodulator with threshold code"

PORTS = [
    ("VDD", "io"),
    ("VSS", "io"),
    ("INP", "in"),
    ("INN", "in"),
    ("C0", "in"),
    ("C1", "in"),
    ("C2", "in"),
    ("IB", "io"),
    ("DOUT", "out"),
]

DEVICES = [

    SECTION("IB termination"),
    N("M0", "IB", "IB", "VSS", "10u", "2u", 10,
      "10 units of 0.5 uA, long L for mirror accuracy"),

    SECTION("Pair A with diode loads and copies"),
    N("M1", "DA1", "INP", "TA", "0.5u", "0.3u", 1,
      "narrow gate keeps the input load under 8 fF per side"),
    N("M2", "DA2", "INN", "TA", "0.5u", "0.3u", 1,
      "matched to M1"),
    N("M3", "TA", "IB", "VSS", "20u", "2u", 20,
      "pair A tail, 20 units, 10 uA"),
    P("M5", "DA1", "DA1", "VDD", "8u", "1u", 2,
      "wide for low Vsg, pair headroom at 1.08 V"),
    P("M6", "DA2", "DA2", "VDD", "8u", "1u", 2,
      "matched to M5"),
    P("M7", "X", "DA1", "VDD", "8u", "1u", 2,
      "copy of I1 into X, same as M5"),
    P("M8", "Y", "DA2", "VDD", "8u", "1u", 2,
      "copy of I2 into Y, same as M6"),

    SECTION("Pair B, drains crossed"),
    N("M1a", "Y", "INP", "TB", "0.5u", "0.3u", 1,
      "sinks I1a from Y, same as M1"),
    N("M2a", "X", "INN", "TB", "0.5u", "0.3u", 1,
      "sinks I2a from X, same as M2"),
    N("M4", "TB", "IB", "VSS", "20u", "2u", 20,
      "pair B tail, same as M3"),

    SECTION("Rectifier and summing mirror"),
    P("M9", "X", "X", "VDD", "4u", "1u", 4,
      "passes only I2a - I1 > 0, 4 fingers"),
    P("M10", "Y", "Y", "VDD", "4u", "1u", 4,
      "passes only I1a - I2 > 0, 4 fingers"),
    P("M11", "CP", "X", "VDD", "7u", "1u", 7,
      "7 fingers, 7:4 puts code 100 at half the carrier current"),
    P("M12", "CP", "Y", "VDD", "7u", "1u", 7,
      "same as M11, halves summed at CP"),

    SECTION("Threshold current I0"),
    N("M13", "CP", "IB", "S0", "2u", "2u", 2,
      "fixed 2 units, floor of code 000"),
    N("M14", "S0", "VDD", "VSS", "4u", "0.13u", 2,
      "always on, same drop as a switch"),
    N("M15", "CP", "IB", "S1", "1u", "2u", 1,
      "C0 branch, 1 unit"),
    N("M16", "S1", "C0", "VSS", "2u", "0.13u", 1,
      "C0 switch, 2 um per unit for a low drop"),
    N("M17", "CP", "IB", "S2", "2u", "2u", 2,
      "C1 branch, 2 units"),
    N("M18", "S2", "C1", "VSS", "4u", "0.13u", 2,
      "C1 switch"),
    N("M19", "CP", "IB", "S3", "4u", "2u", 4,
      "C2 branch, 4 units"),
    N("M20", "S3", "C2", "VSS", "8u", "0.13u", 4,
      "C2 switch"),

    SECTION("Slicer"),
    P("M21", "N1", "CP", "VDD", "3u", "0.5u", 1,
      "long L limits crowbar current, width sets equal rise and fall latency"),
    N("M22", "N1", "CP", "VSS", "0.5u", "0.5u", 1,
      "long L limits crowbar current"),
    P("M23", "DOUT", "N1", "VDD", "2u", "0.13u", 1,
      "drives one standard-cell gate and C2"),
    N("M24", "DOUT", "N1", "VSS", "1u", "0.13u", 1,
      "drives one standard-cell gate and C2"),

    SECTION("Integrator and feedback"),
    C("C1", "CP", "VSS", "18e-6", "18e-6",
      "Cp, about 0.5 pF for a latency of 100 to 200 ns"),
    C("C2", "DOUT", "CP", "10e-6", "10e-6",
      "about 0.15 pF, kicks CP past the trip so carrier ripple cannot glitch DOUT"),
]
