"""Runs of the benches off the three corners through `signoff sim`, and the tables it leaves."""
import csv
import datetime
import subprocess
from pathlib import Path

from .deck import ROOT, log

CONFIG = "signoff/ingra.toml"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class SweepError(RuntimeError):
    """A run or a table that can't give the figures asked for."""


def simulate(benches, corners, settings, out, jobs):
    """Run benches through `signoff sim` at corners with settings ({name: value}), logs kept in out."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--out", str(out), "-j", str(jobs)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    log("running " + " ".join(command))
    out.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    # Exit 1 means that a row was missed there, which the tables record.
    if result.returncode not in (0, 1) or "Not a sign-off." not in result.stdout:
        raise SweepError(f"signoff sim exit {result.returncode}, see {out.parent / out.name}.log")
    return read_table(out / "spec" / "table.md"), read_values(out / "spec" / "values.csv")


def earlier(out):
    """Tables of an earlier call that ran to its end in out, or None."""
    try:
        finished = "Not a sign-off." in (out.parent / f"{out.name}.log").read_text()
    except OSError:
        return None
    if not finished:
        return None
    return read_table(out / "spec" / "table.md"), read_values(out / "spec" / "values.csv")


def describe():
    """The run's date and commit, for the head of a generated report."""
    head = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    return f"Run of {datetime.date.today().isoformat()} at commit {head}."


def read_values(path):
    """{(row, corner): value} from signoff's values.csv; the corner is the first word of where."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: {error}") from error
    values = {}
    for row in rows:
        try:
            where = row["where"].split()
            values[(row["row"], where[0])] = float(row["value"])
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise SweepError(f"{path}: unreadable line {row}") from error
    if not values:
        raise SweepError(f"{path}: no values")
    return values


def read_table(path):
    """Rows of signoff's table.md as dictionaries keyed by its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: {error}") from error
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 3 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-: "):
        raise SweepError(f"{path}: not the table expected ({lines[:1]})")
    rows = []
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise SweepError(f"{path}: unreadable line {line}")
        rows.append(dict(zip(TABLE_HEADER, line)))
    return rows
