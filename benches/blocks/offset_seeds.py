"""Offset of the comparator pairs over fixed mismatch seeds, from benches/offset.sp."""

import argparse
import concurrent.futures
import pathlib
import resource
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from alacrity import spice  # noqa: E402

DECK = spice.ROOT / "benches" / "offset.sp"
CELLS = [spice.ROOT / "cells" / "comparator.sp"]
FIGURES = ("alert_window_mv", "alert_emergency_mv", "step_lower_mv", "step_upper_mv")


def sample(corner, seed, folder):
    """Trip offsets of one mismatch sample: VOUT side minus tap side, in mV."""
    body = DECK.read_text().split("\n", 1)[1]
    log = spice.run(body, folder / f"offset.{corner}.{seed}", corner, includes=CELLS, seed=seed)
    values = spice.figures(log)
    return {name: values[name] for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "blocks"))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    seeds = range(1, args.seeds + 1)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda seed: sample(args.corner, seed, folder), seeds))
    for seed, result in zip(seeds, results):
        print(f"seed {seed}: " + ", ".join(f"{name} {value:+.2f}" for name, value in result.items()))
    for name in FIGURES:
        values = [result[name] for result in results]
        print(f"{name}_mean = {statistics.mean(values):.3f}")
        print(f"{name}_sigma = {statistics.stdev(values):.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s_per_sample = {cpu / len(results):.1f}")


if __name__ == "__main__":
    main()
