"""ngspice runs for block benches and device tables."""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
LIMITS = ROOT / "signoff" / "alacrityrail.limits.toml"

CORNER_LIBS = {
    "mos": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    "res": {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"},
    "cap": {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"},
}


def corners():
    """Return the locked corners by name."""
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def header(corner_name, mismatch=False, corner=None):
    """Model and parameter lines for one corner, as signoff writes them.

    A corner that is not in the locked file (a crossing) is given as a dict with the same keys.
    """
    corner = corner or corners()[corner_name]
    process = corner["process"]
    suffix = "_mismatch" if mismatch else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f"* corner {corner_name}",
        f".lib {MODELS}/cornerMOSlv.lib {CORNER_LIBS['mos'][process]}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib {CORNER_LIBS['mos'][process]}",
        f".lib {MODELS}/cornerRES.lib {CORNER_LIBS['res'][res]}",
        f".lib {MODELS}/cornerCAP.lib {CORNER_LIBS['cap'][cap]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def spiceinit():
    """The .spiceinit that every run folder gets."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {OSDI / name}")
    return "\n".join(lines) + "\n"


def run(deck, folder, corner_name="typical", includes=(), timeout=900, seed=None, corner=None):
    """Run one deck in its own folder at one corner; return the log text.

    The deck is the body only: title, corner header and includes are added here.
    With a seed the corner's mismatch models are used, with that seed.
    Raises RuntimeError when ngspice fails or reports an error.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text = f"* {folder.name} at {corner_name}\n" + header(corner_name, seed is not None, corner)
    if seed is not None:
        text += f".option seed={seed}\n"
    for path in includes:
        text += f".include {pathlib.Path(path).resolve()}\n"
    text += deck
    text = text.replace("$ROOT", str(ROOT))
    if not text.rstrip().endswith(".end"):
        text += "\n.end\n"
    (folder / "run.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log.replace("error_mv", ""):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return log


def figures(log):
    """Parse 'name = number' lines from an ngspice log."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip().split()
        if not name.isidentifier() or not value:
            continue
        try:
            values[name] = float(value[0])
        except ValueError:
            continue
    return values


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Run a block bench at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder")
    parser.add_argument("--cells", help="comma-separated cell files to include (default: every cell)")
    parser.add_argument("--seed", type=int, help="mismatch models with this seed")
    args = parser.parse_args()
    deck = pathlib.Path(args.deck)
    folder = args.folder or ROOT / "build" / "blocks" / f"{deck.stem}.{args.corner}"
    body = deck.read_text()
    body = body.split("\n", 1)[1] if body.startswith("*") else body
    if args.cells:
        cells = [ROOT / "cells" / f"{name}.sp" for name in args.cells.split(",")]
    else:
        cells = sorted((ROOT / "cells").glob("*.sp"))
    print(f"running {deck} at {args.corner} in {folder}")
    log = run(body, folder, args.corner, includes=cells, seed=args.seed)
    for name, value in figures(log).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
