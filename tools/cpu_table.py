#!/usr/bin/env python3
"""Time of each run in a signoff run folder, summed by bench: the README's CPU table.

    .venv/bin/python tools/cpu_table.py build/signoff/dasher_step

Signoff writes each run's command line (run.log.cmd, command.log.cmd, post.log.cmd) before it
starts the run and the run's log as it goes, so the log's last write less the command file's
write is the run's wall time. With no more runs at once than cores, as in CI, a run's wall time
is its CPU time within a few percent; with more, it reads high. The table groups runs by the
first folder under the run folder's spec/ (a bench; mismatch samples and faults have folders of
their own) and prints the count, the sum and the largest run, largest sum first.
"""
import os
import sys

LONG_S = 300   # runs at least this long are listed one by one


def runs(root):
    """(group, seconds) of every run under root."""
    out = []
    for folder, _, files in os.walk(root):
        for f in files:
            if not f.endswith(".log.cmd"):
                continue
            log = os.path.join(folder, f[:-len(".cmd")])
            if not os.path.exists(log):
                raise SystemExit(f"cpu_table: {log} is missing (a run that never wrote its log)")
            seconds = os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, f))
            rel = os.path.relpath(folder, root).split(os.sep)
            group = "/".join(rel[:2]) if rel[0] == "spec" else rel[0]
            # a run's post-processing (post.log) adds to its time but is no run of its own
            out.append((group, "/".join(rel), f != "post.log.cmd", max(0.0, seconds)))
    return out


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print(__doc__, file=sys.stderr)
        return 2
    found = runs(argv[1])
    if not found:
        print(f"cpu_table: no run under {argv[1]}", file=sys.stderr)
        return 1
    per_run = {}
    for g, run, is_run, s in found:
        r = per_run.setdefault(run, [g, 0, 0.0])
        r[1] += is_run
        r[2] += s
    groups = {}
    for g, n, s in per_run.values():
        groups.setdefault(g, []).append((n, s))
    total = sum(s for _, _, s in per_run.values())
    print("| runs of | runs | seconds | largest run, s | share |")
    print("|---|---|---|---|---|")
    for g, v in sorted(groups.items(), key=lambda kv: -sum(s for _, s in kv[1])):
        seconds = sum(s for _, s in v)
        print(f"| {g} | {sum(n for n, _ in v)} | {seconds:.0f} | {max(s for _, s in v):.0f} "
              f"| {seconds / total:.0%} |")
    print(f"| all | {sum(n for _, n, _ in per_run.values())} | {total:.0f} | | |")
    long = sorted(((s, run) for run, (_, _, s) in per_run.items() if s >= LONG_S), reverse=True)
    if long:
        print(f"\nruns of {LONG_S} s or more:")
        for s, run in long:
            print(f"  {s:6.0f}  {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
