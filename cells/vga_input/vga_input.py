# ------------------------------------------------------------------
# vga_input.py
# Device list of the vga_input schematic
# ------------------------------------------------------------------
from vga_stage.vga_stage import PORTS, devices  # noqa: F401

TITLE = "VGA input stage, large pair for offset"

# ------------------------------------------------------------------
# Stage-2 topology with larger devices
# ------------------------------------------------------------------
SIZES = {
    "pair":       ("40u", "2u", 8, "input pair, 80 um2 for offset, common-centroid"),
    "tail":       ("22u", "2u", 11, "tail, 11 units at NB, each 2u/2u for matching"),
    "load":       ("33u", "2u", 11, "PMOS load, 11 fingers, carries the tail current"),
    "rd_half":    "25u",
    "cmfb_diode": ("6u", "2u"),
    "cmfb_degen": "300u",
}

DEVICES = devices(SIZES, [])
