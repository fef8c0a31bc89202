# ============================================================================
# speed.py   Batch against one ngspice start per candidate
# ============================================================================
import argparse
import shutil
import sys
import time
from pathlib import Path

from segnest import corners
from segnest.spice import batch

ROOT = Path(__file__).resolve().parent.parent.parent


def candidates(count):
    """Output device and input pair widths stepped, so every candidate differs."""
    made = []
    for index in range(count):
        made.append(batch.Candidate(f"c{index:03d}", {
            "m8_w":  f"{30 + index % 10 * 2}u", "m8_ng": f"{6 + index % 10}",
            "m1_w":  f"{16 + index // 10 * 2}u", "m2_w": f"{16 + index // 10 * 2}u",
        }))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a batch of candidates against one ngspice start each.")
    parser.add_argument("--candidates", type=int, default=50)
    parser.add_argument("--bench", choices=sorted(batch.BENCHES), default="psrr")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/speed")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    shutil.rmtree(folder, ignore_errors=True)
    bench = batch.BENCHES[arguments.bench]
    corner = corners.parse(arguments.corner)
    netlist = ROOT / "netlists" / "amp3.spice"
    made = candidates(arguments.candidates)

    # one process, libraries read once
    start = time.perf_counter()
    batched = batch.run(batch.Job(bench, netlist, "amp3", corner, tuple(made), folder / "batch"))
    batch_seconds = time.perf_counter() - start

    # one process per candidate, libraries read every time
    start = time.perf_counter()
    single = {}
    for candidate in made:
        result = batch.run(batch.Job(bench, netlist, "amp3", corner, (candidate,), folder / "single" / candidate.name))
        single.update(result.figures)
    single_seconds = time.perf_counter() - start

    # the same figures both ways
    worst = max(abs(batched.figures[name][figure] - single[name][figure])
                for name in single for figure in single[name])
    print(f"bench {bench.name} at {corner.name}, {len(made)} candidates, one ngspice process at a time")
    print(f"batch   {batch_seconds:8.2f} s  (libraries read {batched.reads} time)")
    print(f"single  {single_seconds:8.2f} s  (libraries read {len(made)} times)")
    print(f"ratio   {single_seconds / batch_seconds:8.2f}")
    print(f"largest difference of a figure between the two ways {worst:.3g}")
    return 0 if worst < 1e-6 else 1


if __name__ == "__main__":
    sys.exit(main())
