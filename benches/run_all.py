#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_all.py    Every bench at one corner, with a summary
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys

BENCHES = ["sparam", "pulse", "op", "noise", "loop", "startup", "step", "model", "overload", "supply", "package"]

# signoff sim prints one line per row, 'row NAME, STATUS: ...', where STATUS
# is met, missed, measured or 'not measured', the last for a row that some
# run gave no value. It exits 1 for a missed row and for a failed run alike,
# so the two are told apart by these lines and by the figures line.
ROW     = re.compile(r"^row (\S+), (not measured|met|missed|measured)\b")
FIGURES = re.compile(r"^\S+ [^:]*: \w+=\S")


def judge(lines, code):
    """(ran, words) for one bench from what signoff sim printed."""
    rows = [match.groups() for match in map(ROW.match, lines) if match]
    failed = [name for name, status in rows if status == "not measured"]
    missed = [name for name, status in rows if status == "missed"]
    if code not in (0, 1):
        return False, f"could not run: signoff sim exited with {code}"
    if failed:
        return False, f"could not run: no value for {', '.join(failed)}"
    if not any(FIGURES.match(line) for line in lines):
        return False, "could not run: no figures printed"
    if code == 1 and not missed:
        return False, "could not run: signoff sim exited with 1 and no row missed"
    return True, f"ran, {len(missed)} missed" + f" ({', '.join(missed)})" * bool(missed)


def run(config, bench, corner, jobs):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", str(jobs)]
    print(f"== {' '.join(command)}", flush=True)
    try:
        done = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return False, f"could not run: {error}"
    lines = []
    for line in done.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    return judge(lines, done.wait())


def main():
    parser = argparse.ArgumentParser(description="Run benches at one corner and summarise them.")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--config", default="signoff/sorfeed.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    results = [(bench, *run(args.config, bench, args.corner, args.jobs)) for bench in args.benches]

    print(f"== benches at {args.corner}")
    for bench, _, words in results:
        print(f"{bench:<10} {words}")
    return 0 if all(ran for _, ran, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
