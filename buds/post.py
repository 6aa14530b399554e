"""The run folder and supply that signoff gives a bench's post script."""

import math
import os
import sys
from pathlib import Path


def run_folder(program):
    """(folder, vdd) from SIGNOFF_DIR and SIGNOFF_VDD, or None once what is missing or garbled has been printed."""
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print(f"{program}: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply", file=sys.stderr)
        return None
    try:
        supply = float(vdd)
    except ValueError:
        supply = math.nan
    if not math.isfinite(supply) or supply <= 0:
        print(f"{program}: SIGNOFF_VDD '{vdd}' is no supply", file=sys.stderr)
        return None
    return Path(folder), supply
