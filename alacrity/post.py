"""Shared entry of the bench post scripts."""

import os
import pathlib

from alacrity import measure


# Decks that preload a corner's own codes pick them by the supply, the one corner parameter
# that a deck sees; each corner's supply class
SUPPLY_CLASS = {"slow_cold": lambda vdd: vdd < 1.17, "fast_hot": lambda vdd: vdd > 1.23,
                "typical": lambda vdd: 1.17 <= vdd <= 1.23}


def check_supply(bench):
    """Fail unless the run's corner is one whose supply picks its own codes in the deck."""
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    if corner not in SUPPLY_CLASS or vdd is None or not SUPPLY_CLASS[corner](float(vdd)):
        print(f"{bench}: the deck's codes are chosen by supply, and {vdd} V is not the {corner} corner's")
        return False
    return True


def run(bench, filename, figures):
    """Print figures(path, vdd, vref) as name = value lines; 1 when they can't be measured."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.8"))
    path = folder / filename
    print(f"reading {path}")
    try:
        values = figures(path, vdd, vref)
    except measure.MeasureError as error:
        print(f"{bench}: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0
