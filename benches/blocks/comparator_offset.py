"""Input-referred offset of the comparators from fixed-seed mismatch samples at typical."""

import pathlib
import statistics
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from alacrity import spice  # noqa: E402

SEEDS = range(1, 9)
CORNER = "typical"

# cell, clock period, ramp half-span and cycles: 0.1 mV of ramp per clock cycle
CASES = {
    "comparator": dict(period=2e-9, span=12e-3, cycles=240),
    "comparator_fine": dict(period=40e-9, span=6e-3, cycles=120),
}

DECK = """* {cell} offset ramp, seed {seed}
.option seed={seed}
.option method=gear reltol=1e-4
Vsup vsup 0 {{vdd}}
Rsup vsup vin 1
Cdec vin 0 1n
Vref nref 0 {{vref}}
Rinn nref inn 1k
Cinn inn 0 200f
Vinp ninp 0 PWL(0 {{vref-{span}}} {t0} {{vref-{span}}} {t1} {{vref+{span}}})
Rinp ninp inp 1k
Cinp inp 0 200f
Vclk nclk 0 PULSE(0 {{vdd}} {half} 50p 50p {high} {period})
Rclk nclk clk 50
Ven en 0 {{vdd}}
Xdut vin 0 inp inn clk en out done {cell}
Cout out 0 5f
Cdone done 0 5f
.save v(out) v(vsup)
.control
tran {step} {tstop}
let half = 0.5*v(vsup)[0]
meas tran tsw when v(out)=$&half rise=last
echo "tsw = $&tsw"
.endc
.end
"""


def run_mismatch(deck, folder):
    """Like spice.run, but with the mismatch models of the corner."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    title, body = deck.split("\n", 1)
    text = title + "\n" + spice.header(CORNER, mismatch=True)
    for name in ("comparator.sp", "comparator_fine.sp"):
        text += f".include {spice.ROOT / 'cells' / name}\n"
    text += body
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return log


def offset_mv(cell, seed, period, span, cycles):
    """Switching point of one mismatch sample: ramp value at the clock edge before OUT rose."""
    t0 = 5 * period                      # settle before the ramp
    t1 = t0 + cycles * period
    deck = DECK.format(cell=cell, seed=seed, span=span, t0=t0, t1=t1, half=period / 2,
                       high=period / 2 - 50e-12, period=period, step=period / 200,
                       tstop=t1 + 2 * period)
    log = run_mismatch(deck, spice.ROOT / "build" / "blocks" / f"comparator_offset.{cell}.{seed}")
    tsw = spice.figures(log)["tsw"]
    edge = period / 2 + 25e-12           # first rising edge at 50 %
    k = int((tsw - edge) // period)      # last rising edge before OUT rose
    t_edge = edge + k * period
    ramp = -span + 2 * span * min(max((t_edge - t0) / (t1 - t0), 0.0), 1.0)
    return ramp * 1e3


def main():
    for cell, case in CASES.items():
        start = time.process_time()
        cpu_children = time.times().children_user
        offsets = [offset_mv(cell, seed, **case) for seed in SEEDS]
        cpu = time.times().children_user - cpu_children + time.process_time() - start
        for seed, value in zip(SEEDS, offsets):
            print(f"{cell} seed {seed}: {value:.2f} mV")
        print(f"{cell}_offset_mean_mv = {statistics.mean(offsets):.3f}")
        print(f"{cell}_offset_sigma_mv = {statistics.stdev(offsets):.3f}")
        print(f"{cell}_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
