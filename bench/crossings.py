#!/usr/bin/env python3
"""Crossing runs: each block's shortest bench, the vco bench and the model bench off the three corners."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

from ingra import sweeps
from ingra.corner import header as corner_header
from ingra.deck import FIGURE, ROOT, log

# the failures that bench/blockrun refuses in a log
BLOCKRUN_FAILURE = re.compile(r"^error[: ]|fatal|aborted|doAnalyses|timestep too small|cannot open|could not",
                              re.IGNORECASE | re.MULTILINE)

# name, corner moved, what it is, settings
CROSSINGS = [
    ("slow_cold", "slow", "ss, 0.665 V, -40 °C, R +20%, C +10%", {"temp": -40}),
    ("fast_hot_low", "fast", "ff, 0.665 V, 125 °C, R -20%, C -10%", {"temp": 125, "vdd": 0.665}),
    ("slow_passives_fast", "slow", "ss, 0.665 V, 125 °C, R -20%, C -10%", {"res_scale": 0.8, "cap_scale": 0.9}),
    ("fast_passives_slow", "fast", "ff, 0.735 V, -40 °C, R +20%, C +10%", {"res_scale": 1.2, "cap_scale": 1.1}),
]
# The vco bench is the dividers' shortest bench and the duty bench the corrector's.
SIM_BENCHES = ["vco", "model", "duty"]

# Block budgets from the architecture (Blocks and Budgets): figure, least, most. The filter
# bench switches with up to 3 mV of follower offset, so its step is held to the specification's.
BUDGETS = {
    "pfd": [("reset_up_ps", 20, 35), ("reset_dn_ps", 20, 35), ("mode_errors", None, 0)],
    "bias": [("cold_to_25c_ratio", 0.9, 1.1), ("hot_to_25c_ratio", 0.9, 1.1)],
    "filter": [("switch_step_mv", -15, 15)],
    "follower": [("offset_max_mv", None, 0.1)],
    "pump": [("mismatch_seeds_pct", -10, 10)],
    "ring": [("failures", None, 0), ("cover", 2, None)],
}


def same_run(folder, corner, settings, block):
    """Whether a run folder holds a clean log of exactly this deck, these cells and this header."""
    deck = ROOT / "bench" / "blocks" / f"{block}.sp"
    cells = next((line.split(":", 1)[1].split() for line in deck.read_text().splitlines()
                  if line.startswith("* cells:")), [])
    wanted = {
        "bench.sp": deck.read_text(),
        "cells.spice": "".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells),
        "header.spice": corner_header(corner, **{key: str(value) for key, value in settings.items()}),
    }
    try:
        if any((folder / name).read_text() != text for name, text in wanted.items()):
            return False
        text = (folder / "run.log").read_text()
    except OSError:
        return False
    printed = {name for name, _ in FIGURE.findall(text)}
    return not BLOCKRUN_FAILURE.search(text) and all(name in printed for name, _, _ in BUDGETS[block])


def block_run(crossing, corner, settings, block, reuse):
    """Run one block bench at a crossing; figures, the reason it failed, and whether an earlier run served."""
    folder = ROOT / "build" / "crossings" / crossing / block
    reused = reuse and same_run(folder, corner, settings, block)
    if not reused:
        environment = dict(os.environ, **{f"CORNER_{key.upper()}": str(value) for key, value in settings.items()})
        result = subprocess.run([str(ROOT / "bench" / "blockrun"), str(ROOT / "bench" / "blocks" / f"{block}.sp"),
                                 corner, str(folder)], cwd=ROOT, env=environment, capture_output=True, text=True)
        (folder.parent / f"{block}.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            return None, f"bench failed: {(result.stdout + result.stderr).strip().splitlines()[-1]}", False
    figures = {}
    for name, text in FIGURE.findall((folder / "run.log").read_text()):
        try:
            figures[name] = float(text)
        except ValueError:
            return None, f"{name} = {text} is not a number", reused
    return figures, None, reused


def judge(block, figures, fault):
    """Misses of one block against its budgets, as text."""
    if fault:
        return [fault]
    misses = []
    for name, least, most in BUDGETS.get(block, []):
        if name not in figures:
            misses.append(f"{name} not printed")
        elif (least is not None and figures[name] < least) or (most is not None and figures[name] > most):
            misses.append(f"{name} = {figures[name]:.4g}")
    return misses


def bound(least, most):
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def rows_with_settings():
    """The about text of every row that carries its own settings (at), in the limits or the project's rows.

    A crossing's settings join a row's own, so such a row runs at neither point
    at a crossing, and the report leaves it out.
    """
    found = set()
    for name in ("ingra.limits.toml", "ingra.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            found |= {row["about"] for row in tomllib.load(handle).get("spec", []) if "at" in row}
    return found


def bench_failures(crossing):
    """(bench, message) of every bench that failed in a crossing's signoff sim call."""
    found = []
    for path in sorted((ROOT / "build" / "crossings" / crossing / "sim" / "spec").glob("*/*/command.log")):
        bench, where = path.parts[-3], path.parts[-2]
        for line in path.read_text().splitlines():
            if "bench failed:" in line:
                found.append((f"{bench} ({where})", line.split("bench failed:", 1)[1].strip()))
    return found


def report(blocks, reused, rows, path):
    lines = [
        "# Crossings",
        "",
        "This file is generated by `make crossings` (bench/crossings.py). Do not edit it by hand.",
        "",
        "The three corners tie process to supply, temperature and passive spread. These runs take each",
        "corner's process to the other ends that the specification's ranges allow. The block benches",
        "(schematic) run with bench/blockrun. The vco bench (schematic, and the dividers' shortest bench),",
        "the model bench (model fitted at the same point) and the duty bench (schematic, the corrector's",
        "shortest bench) run through `signoff sim` at the nominal wire load. Misses are listed, not hidden.",
        "",
        sweeps.describe(),
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, _, text, _ in CROSSINGS]
    lines += ["", "## Block benches", "",
              "Budgets are those of the architecture's Blocks and Budgets tables. The filter bench switches",
        "with up to 3 mV of follower offset, so its step is held to the specification's 15 mV.", "",
              "| Block | Figure | Budget | " + " | ".join(name for name, *_ in CROSSINGS) + " |",
              "|---|---|---|" + "---|" * len(CROSSINGS)]
    for block in sorted(BUDGETS):
        for name, least, most in BUDGETS[block]:
            cells = []
            for crossing, *_ in CROSSINGS:
                figures, fault = blocks[(crossing, block)]
                if fault:
                    cells.append("failed")
                elif name not in figures:
                    cells.append("not printed")
                else:
                    value = figures[name]
                    missed = (least is not None and value < least) or (most is not None and value > most)
                    cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
            lines.append(f"| {block} | {name} | {bound(least, most)} | " + " | ".join(cells) + " |")
    blocks_kept = [(crossing, block) for crossing, block in sorted(reused) if block in BUDGETS]
    if blocks_kept:
        lines += ["", "These block runs were kept from an earlier run of this command, because the deck, cells,",
                  "header and clean log in their run folders are exactly those of this run: "
                  + ", ".join(f"{block} at {crossing}" for crossing, block in blocks_kept) + "."]
    sims_kept = [crossing for crossing, block in sorted(reused) if block not in BUDGETS]
    if sims_kept:
        lines += ["", "The vco, model and duty rows at " + ", ".join(sims_kept) + " were kept from an earlier",
                  "`signoff sim` call of this command that ran to its end. Their sources were not compared again."]
    faults = [(crossing, block, fault) for (crossing, block), (_, fault) in sorted(blocks.items()) if fault]
    if faults:
        lines += ["", "Block benches that did not run to the end:", ""]
        lines += [f"- {block} at {crossing}: {fault}" for crossing, block, fault in faults]
    lines += ["", "## Rows of the vco, model and duty benches", "",
              "| Row | Limit | Unit | " + " | ".join(name for name, *_ in CROSSINGS) + " |",
              "|---|---|---|" + "---|" * len(CROSSINGS)]
    own = rows_with_settings()
    names = [name for name in dict.fromkeys(row["Row"] for table in rows.values() for row in table)
             if name not in own]
    for name in names:
        found = {crossing: next((row for row in rows[crossing] if row["Row"] == name), None)
                 for crossing, *_ in CROSSINGS}
        first = next(row for row in found.values() if row)
        cells = [("not run" if row is None else f"{row['Worst']} ({row['Status']})") for row in found.values()]
        lines.append(f"| {name} | {first['Limit']} | {first['Unit']} | " + " | ".join(cells) + " |")
    lines += ["", "Rows that carry settings of their own (the doubled wire loads and the crossings kept as rows)",
              "are left out, because a crossing's settings join theirs."]
    failures = [(crossing, bench, message) for crossing, *_ in CROSSINGS for bench, message in bench_failures(crossing)]
    if failures:
        lines += ["", "Benches that stopped, so that their rows were not measured there:", ""]
        lines += [f"- {bench} at {crossing}: {message}" for crossing, bench, message in failures]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once; a signoff sim call takes two")
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--blocks-only", action="store_true", help="run the block benches and write nothing")
    parser.add_argument("--reuse", action="store_true",
                        help="keep a block run whose deck, cells, header and clean log are those of now, "
                             "and a signoff sim call that ran to its end")
    args = parser.parse_args()

    # run the vco, model and duty benches, one wire load so that the doubled-wire rows share the run
    def simulate(crossing, corner, settings):
        out = ROOT / "build" / "crossings" / crossing / "sim"
        kept = sweeps.earlier(out) if args.reuse else None
        if kept:
            reused_runs.append((crossing, "vco, model and duty"))
            return kept[0]
        moved = dict(settings, wire_cap="1.5e-16")
        table, _ = sweeps.simulate(SIM_BENCHES, [corner], moved, out, 2)
        return table

    # start the longest runs first, the block benches and the signoff sim calls side by side
    blocks, reused_runs, rows = {}, [], {}
    order = sorted(BUDGETS, key=lambda block: block != "pfd")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(block_run, crossing, corner, settings, block, args.reuse): (crossing, block)
                   for block in order for crossing, corner, _, settings in CROSSINGS}
        if not args.blocks_only:
            futures.update({pool.submit(simulate, crossing, corner, settings): (crossing, None)
                            for crossing, corner, _, settings in CROSSINGS})
        failed = None
        for future in concurrent.futures.as_completed(futures):
            crossing, block = futures[future]
            if block is None:
                try:
                    rows[crossing] = future.result()
                except sweeps.SweepError as error:
                    failed = error
                    log(f"signoff sim at {crossing} failed: {error}")
                    continue
                missed = [row["Row"] for row in rows[crossing] if not row["Status"].startswith("met")]
                log(f"vco, model and duty at {crossing}: "
                    + (", ".join(missed) + " not met" if missed else "every row met"))
                continue
            figures, fault, reused = future.result()
            blocks[(crossing, block)] = (figures, fault)
            if reused:
                reused_runs.append((crossing, block))
            misses = judge(block, figures, fault)
            log(f"{block} at {crossing}{' (earlier run)' if reused else ''}: "
                + ("; ".join(misses) if misses else "within budget"))
    if args.blocks_only:
        return 0
    if failed:
        log(f"crossings failed: {failed}")
        return 1
    report(blocks, reused_runs, rows, ROOT / args.out)
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
