# ---------------------------------------------------------------------------
# run_cost.py   Run minutes of each bench in a sign-off run folder
# ---------------------------------------------------------------------------
import sys
from collections import defaultdict
from pathlib import Path


class RunCostError(RuntimeError):
    pass


def run_folders(root):
    """Every folder under root that one run wrote, with its bench's name."""
    root = Path(root)
    if not root.is_dir():
        raise RunCostError(f"{root}: no such run folder")
    found = []
    for command in sorted(root.rglob("*.cmd")):
        folder = command.parent
        if any(folder == known or known in folder.parents for known, _ in found):
            continue
        found.append((folder, bench_of(root, folder)))
    if not found:
        raise RunCostError(f"{root}: no run folder (no *.cmd file) under it")
    return found


def bench_of(root, folder):
    """spec/BENCH/RUN is a row's run, faults/NAME/.../RUN a planted fault's."""
    parts = folder.relative_to(root).parts
    for index, part in enumerate(parts[:-1]):
        if part == "spec":
            return parts[index + 1]
        if part == "faults":
            return f"fault {parts[index + 1]}"
    return parts[0] if len(parts) > 1 else folder.name


# A run's time is the span between its oldest and its newest file, its wall time. The
# sign-off runs no more runs than cores at a time, one thread each, so a bench's summed
# spans stand for its CPU time.
def span_seconds(folder):
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunCostError(f"{folder}: fewer than two files, so no span")
    return max(times) - min(times)


def bench_minutes(root):
    """Bench name to (runs, minutes), largest first."""
    totals = defaultdict(lambda: [0, 0.0])
    for folder, bench in run_folders(root):
        totals[bench][0] += 1
        totals[bench][1] += span_seconds(folder) / 60
    return dict(sorted(((name, tuple(value)) for name, value in totals.items()),
                       key=lambda item: -item[1][1]))


def main(argv):
    if len(argv) != 2:
        print("usage: run_cost.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        table = bench_minutes(argv[1])
    except RunCostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<28s} {'runs':>5s} {'minutes':>9s}")
    for name, (runs, minutes) in table.items():
        print(f"{name:<28s} {runs:>5d} {minutes:>9.1f}")
    print(f"{'all':<28s} {sum(r for r, _ in table.values()):>5d} "
          f"{sum(m for _, m in table.values()):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
