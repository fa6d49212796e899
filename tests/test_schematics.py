# ------------------------------------------------------------------
# test_schematics.py
# Committed schematics match their device lists
# ------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_schematics_are_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "schematic.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
