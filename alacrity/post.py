"""Shared entry of the bench post scripts."""

import os
import pathlib

from alacrity import measure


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
