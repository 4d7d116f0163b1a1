"""Write the README's run-time table from the folders of signoff runs: for each bench of each configuration,
its runs (corners, samples, `at` points and the reruns of planted faults), the time of one run and of all.

    python3 doc/run_time_table.py build/signoff/kulan_notch build/signoff/lna_core > table.md

A run is a folder that holds signoff's command line of a deck (run.log.cmd) or of a command bench
(command.log.cmd); signoff writes it as the run starts. The run's time goes from that file's time to the
newest file below the folder. A run is one ngspice thread (the model bench runs two side by side), so on a
machine with a core for each job that time is close to the run's CPU time. Only bench runs count, the
folders spec/<bench>/<run>: signoff's own checks (extraction, DRC, LVS) and the wrapper of each planted
fault's run (faults/<name>/, whose bench runs lie below it in faults/<name>/run/spec/) are left out.
Runs below a planted fault's folder count under that fault. Fails on a folder with no bench run, or a
run whose files are all older than its start.
"""
import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the run's start file to the newest file below its folder."""
    start = min((folder / name).stat().st_mtime for name in STARTS if (folder / name).is_file())
    end = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    if end <= start:
        raise SystemExit(f"run_time_table: {folder} has no file written after its start")
    return end - start


def label(root, folder):
    """(configuration or fault, bench) of a run folder .../spec/<bench>/<run>; None for any other folder."""
    parts = folder.relative_to(root).parts
    if len(parts) < 3 or parts[-3] != "spec":
        return None
    owner = f"{root.name}, fault {parts[1]}" if parts[0] == "faults" and len(parts) > 3 else root.name
    return owner, parts[-2]


def runs(roots):
    """{(owner, bench): [seconds of each run]} over every run folder below the roots."""
    out = defaultdict(list)
    for root in map(Path, roots):
        found = [(label(root, p.parent), p.parent) for p in sorted({p for name in STARTS for p in root.rglob(name)})]
        found = [(key, folder) for key, folder in found if key]
        if not found:
            raise SystemExit(f"run_time_table: no bench run below {root}")
        for key, folder in found:
            out[key].append(run_seconds(folder))
    return out


def table(found):
    lines = ["| configuration | bench | runs | minutes a run (mean) | minutes in all |", "|---|---|---|---|---|"]
    total = 0.0
    for (owner, bench), seconds in sorted(found.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        lines.append(f"| {owner} | {bench} | {len(seconds)} | {sum(seconds) / len(seconds) / 60:.2f} "
                     f"| {sum(seconds) / 60:.1f} |")
    lines.append(f"| all | | {sum(len(s) for s in found.values())} | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 doc/run_time_table.py OUT_FOLDER [OUT_FOLDER ...]")
    print(table(runs(argv)))


if __name__ == "__main__":
    main(sys.argv[1:])
