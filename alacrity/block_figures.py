"""Block figures for the loop model, collected from a whole sign-off run.

Reads the run's values.csv (decision times, offset sigmas, unit edge), the ladder
bench's logs (every tap and the VREF shift at each corner), the delay cells' logs (launch,
strobe, Delay2 and the removal gap of the kit cells) and the step comparator's start-up logs,
and writes tables/block_figures.csv, which the loop model reads.

    python3 -m alacrity.block_figures build/signoff/alacrityrail --source ".ci/run of ..."

A `signoff sim` run of one bench at one corner updates that corner's figures of the bench in
the present table:

    python3 -m alacrity.block_figures --update --source "..." FOLDER_TYPICAL FOLDER_SLOW_COLD FOLDER_FAST_HOT
"""

import argparse
import csv
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "tables" / "block_figures.csv"
CORNERS = ("typical", "slow_cold", "fast_hot")
TAPS = (["v_up", "v_dn", "emg_up", "emg_dn", "fine_up", "fine_dn", "vref_shift"]
        + [f"step_lo{k}" for k in range(1, 8)] + [f"step_hi{k}" for k in range(1, 8)])
ROWS = {  # figure of the model: row of the sign-off, unit
    "alert_decision_dn_ps": "alert_decision_dn",
    "alert_decision_up_ps": "alert_decision_up",
    "step_decision_ps": "step_decision",
    "step_done_after_out_ps": "step_done_after_out",
    "fine_decision_ps": "fine_decision",
    "unit_edge_ps": "power_stage_edge",
    "sigma_alert_window_mv": "alert_offset_window",
    "sigma_alert_emergency_mv": "alert_offset_emergency",
    "sigma_step_lower_mv": "step_offset_lower",
    "sigma_step_upper_mv": "step_offset_upper",
    "sigma_fine_mv": "fine_offset",
    "sigma_fine_low_mv": "fine_offset_low",
    "sigma_fine_high_mv": "fine_offset_high",
}


def sign_off_values(folder):
    """(row, corner) -> value from the run's values.csv; the corner is the first word of 'where'."""
    values = {}
    with open(folder / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split(",")[0].split()[0]
            values[(row["row"], corner)] = float(row["value"])
    return values


def ladder_taps(folder, corner):
    """Each tap in mV from VREF, as the ladder bench printed it; bleeder current in uA."""
    text = (folder / "spec" / "ladder" / corner / "run.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    taps = {name: float(found[f"{name}_mv"]) for name in TAPS}
    taps["bleeder_ua"] = float(found["bleeder_ua"])
    return taps


DELAYS = ("launch_ps", "launch_fall_ps", "strobe_ps", "gap_rise_ps", "gap_fall_ps")
STARTUP_PS = (300, 400, 500, 600, 1000, 2000)


def run_log(folder, bench, corner):
    """name = value lines that a bench's run printed at a corner, or None without a run."""
    path = folder / "spec" / bench / corner / "run.log"
    if not path.exists():
        return None
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def delay_cells(folder, corner):
    """The kit cells' delays in ps (delay_cells bench): launch and Delay2 rising and falling
    (the same cells), the strobe buffer, the removal gap rising and falling."""
    found = run_log(folder, "delay_cells", corner)
    if found is None:
        return {}
    return {f"delay_{name}": found[name] for name in DELAYS}


def step_start(folder, corner):
    """The step comparator's start from EN in ps: the shortest EN-to-strobe time from which every
    decision of the start-up bench is right."""
    found = run_log(folder, "comparator_startup", corner)
    if found is None:
        return {}
    start = None
    for ps in reversed(STARTUP_PS):
        if found[f"startup_ok_{ps}ps"] < 0.5:
            break
        start = ps
    if start is None:
        raise SystemExit(f"the step comparator is wrong 2 ns after EN at {corner} in {folder}")
    return {"step_start_ps": float(start)}


def collect(folder):
    values = sign_off_values(folder)
    table = {}
    for corner in CORNERS:
        entry = {}
        for figure, row in ROWS.items():
            key = (row, corner) if (row, corner) in values else (row, "typical")
            if key not in values:
                raise SystemExit(f"{row} has no value at {corner} or typical in {folder}")
            entry[figure] = values[key]
        for name, value in ladder_taps(folder, corner).items():
            entry[name if name == "bleeder_ua" else f"{name}_mv"] = value
        for part in (delay_cells(folder, corner), step_start(folder, corner)):
            if not part:
                raise SystemExit(f"no delay_cells or comparator_startup run at {corner} in {folder}")
            entry.update(part)
        table[corner] = entry
    return table


def read_table():
    """The present table: its source lines and {corner: {figure: value}}."""
    sources, table = [], {corner: {} for corner in CORNERS}
    with open(OUT) as handle:
        lines = handle.read().splitlines()
    sources = [line[len("# source: "):] for line in lines if line.startswith("# source: ")]
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    header = rows[0]
    for row in rows[1:]:
        for corner in CORNERS:
            table[corner][row[0]] = float(row[header.index(corner)])
    return sources, table


def update(folders):
    """The present table with the figures of the benches run in folders, at the corners they ran."""
    sources, table = read_table()
    found = []
    for folder in folders:
        for corner in CORNERS:
            for part in (delay_cells(folder, corner), step_start(folder, corner)):
                table[corner].update(part)
                found += [f"{name} at {corner}" for name in part]
    if not found:
        raise SystemExit(f"no delay_cells or comparator_startup run in {', '.join(map(str, folders))}")
    return sources, table, found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path, nargs="+",
                        help="the sign-off run's folder, e.g. build/signoff/alacrityrail; with --update, "
                             "one or more signoff sim folders (each run empties its own, so copy them)")
    parser.add_argument("--source", required=True, help="which run made the folder, written into the table")
    parser.add_argument("--update", action="store_true",
                        help="update the present table from one bench's signoff sim run")
    args = parser.parse_args()
    sources = []
    if args.update:
        sources, table, found = update(args.folder)
        for corner in CORNERS:
            missing = [name for name in table["typical"] if name not in table[corner]]
            if missing:
                raise SystemExit(f"{', '.join(missing)} still missing at {corner}")
        print(f"updated {len(found)} figures")
    else:
        table = collect(args.folder[0])
    if args.source not in sources:
        sources.append(args.source)
    names = list(table["typical"])
    lines = ["# generated by alacrity/block_figures.py; run it again after a sign-off run that changes a block",
             *[f"# source: {source}" for source in sources],
             "# a figure that the sign-off prints at typical only is used at every corner",
             "figure," + ",".join(CORNERS)]
    lines += [name + "," + ",".join(f"{table[c][name]:.6g}" for c in CORNERS) for name in names]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT.relative_to(ROOT)}: {len(names)} figures at {len(CORNERS)} corners")


if __name__ == "__main__":
    main()
