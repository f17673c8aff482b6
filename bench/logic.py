#!/usr/bin/env python3
"""INGRA logic bench."""
import argparse
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "logic_bench"
RUNS = ROOT / "build" / "logic-bench"
SETS = {name: ROOT / "tests" / "cases" / f"model_{name}.txt" for name in ("tt", "slow", "fast")}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
CASE = re.compile(r"^case (\w+) = (pass|FAIL)")
RESET_FIGURE = re.compile(r"^(reset_wrong|reset_unknowns) = (.*)$")
RESET_PROGRESS = re.compile(r"^(reset test$|case |  at time zero: |  \d+ samples, |  state \d+, |\S+: \$finish called )")
RESET_MESSAGES = 20


class ResetTestError(RuntimeError):
    """A reset test that failed, crashed or printed no verdict."""

    def __init__(self, reason, messages):
        super().__init__(reason)
        self.messages = messages


def log(message):
    print(f"[logic] {message}", file=sys.stderr, flush=True)


def make(target):
    """Run one make target from the root, returning its exit status and output."""
    result = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def reset_messages(output):
    """The reset test's own lines beyond its progress and figures, at most RESET_MESSAGES of them."""
    lines = [line.rstrip() for line in output.splitlines()
             if line.strip() and not RESET_PROGRESS.match(line) and not RESET_FIGURE.match(line)]
    if len(lines) > RESET_MESSAGES:
        lines = lines[:RESET_MESSAGES] + [f"... {len(lines) - RESET_MESSAGES} more lines"]
    return lines


def reset_result(status, output):
    """Unknown output bits counted by the reset test; any failure of the test raises ResetTestError."""
    counts, reasons = {}, []
    for line in output.splitlines():
        match = RESET_FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        count = re.fullmatch(r"[0-9]+", value)
        if name in counts:
            reasons.append(f"{name} printed twice")
        elif not count:
            reasons.append(f"{name} reads '{value}', not a count")
        counts[name] = int(value) if count else None

    if status != 0:
        reasons.append(f"exit status {status}")
    for name in ("reset_wrong", "reset_unknowns"):
        if name not in counts:
            reasons.append(f"no {name} line")
        elif counts[name]:
            reasons.append(f"{name} = {counts[name]}")
    if reasons:
        raise ResetTestError(", ".join(reasons), reset_messages(output))
    return counts["reset_unknowns"]


def run_set(name, path, results):
    """Run the bench on one parameter set, echoing its cases as they end."""
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(BINARY), f"+params={path}", f"+set={name}", "+verilator+quiet"]
    figures, cases, lines = {}, {}, []
    with open(folder / "bench.log", "w") as record:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            record.write(line)
            line = line.rstrip("\n")
            lines.append(line)
            if line.startswith(("case ", "miss ", "listed miss ", "logic: case")):
                log(f"{name}: {line}")
            match = CASE.match(line)
            if match:
                cases[match.group(1)] = match.group(2)
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = int(match.group(2))
        status = process.wait()
    results[name] = (status, figures, cases, lines[-5:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", action="append", metavar="NAME=FILE",
                        help="parameter set to run in place of the fitted ones (repeat for several)")
    args = parser.parse_args()
    sets = dict(SETS)
    if args.set:
        sets = {}
        for entry in args.set:
            name, _, path = entry.partition("=")
            if not name or not path:
                parser.error(f"--set {entry}: expected NAME=FILE")
            sets[name] = Path(path).resolve()
    broken = []

    # build the bench
    log("building the logic bench")
    status, output = make("logic-bench-build")
    if status != 0:
        sys.stderr.write(output)
        log("the logic bench did not build")
        return 1

    # run every set at once, one process each
    missing = [name for name, path in sets.items() if not path.is_file()]
    for name in missing:
        log(f"{name}: parameter file {sets[name]} is missing")
        broken.append(name)
    results = {}
    threads = [threading.Thread(target=run_set, args=(name, path, results))
               for name, path in sets.items() if name not in missing]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # check that each run ended and printed its count
    # A listed miss is a check that the model as it stands can't meet. It is
    # printed and counted apart, and fails nothing.
    failures = 0
    listed = 0
    for name in sets:
        if name in missing:
            continue
        status, figures, cases, tail = results[name]
        if status != 0 or any(figure not in figures for figure in ("failures", "checks", "listed_misses")):
            log(f"{name}: the bench stopped (exit {status}) before its count")
            for line in tail:
                log(f"{name}:   {line}")
            broken.append(name)
            continue
        failed = [case for case, verdict in cases.items() if verdict == "FAIL"]
        log(f"{name}: {len(cases)} cases, {figures['checks']} checks, {figures['failures']} failed"
            + (f" (cases {', '.join(failed)})" if failed else "")
            + f", {figures.get('listed_misses', 0)} listed misses")
        failures += figures["failures"]
        listed += figures.get("listed_misses", 0)

    # run the reset test in Icarus
    # A wrong output fails the bench as an unknown one does, though only the
    # unknowns are printed as a figure.
    log("running the reset test")
    status, output = make("test-logic-reset")
    try:
        unknowns = reset_result(status, output)
        log("reset test passed: no output unknown or wrong in reset")
    except ResetTestError as error:
        unknowns = None
        log(f"the reset test failed: {error}")
        for line in error.messages:
            log(f"reset test:   {line}")
        broken.append("reset test")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{(cpu.ru_utime + cpu.ru_stime) / 60:.2f} CPU minutes in the runs and builds")
    if not broken:
        for name in sets:
            print(f"failures_{name} = {results[name][1]['failures']}")
        print(f"failures = {failures}")
        print(f"listed_misses = {listed}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if broken:
        log(f"failed or could not run: {', '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
