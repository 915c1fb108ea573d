#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import configuration

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("benches/crossings.toml")
LIMITS = Path("signoff/obetra.toml")
REPORT = Path("doc/crossings.md")
RUNS = Path("build/crossings")
JOBS = 2  # signoff runs at once, one ngspice each
SPARE_MINUTES = 10  # on top of the bench's own bound, for the tune and signoff itself
DECK_MINUTES = 10


# CONFIGURATION
def limits():
    """The row name and limit of every figure that signoff/obetra.toml judges, for reading beside the figures."""
    found = {}
    for row in configuration.load(LIMITS, ROOT).get("spec", []):
        if row.get("stretch"):
            continue
        bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        if "corners" in row:
            bounds.append("at " + ", ".join(row["corners"]) + " only")
        found.setdefault(row["figure"], []).append(f"{row['name']}: {', '.join(bounds)}")
    return {figure: "; ".join(rows) for figure, rows in found.items()}


def corner_text(corner):
    passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical passives"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


# RUNS
def missing_deck(bench):
    deck = bench.get("deck")
    return deck if deck and not (ROOT / deck).is_file() else None


def run(bench, corner):
    """One signoff run of a bench at a corner, its output and exit status kept under build/crossings."""
    name = bench["name"]
    if missing_deck(bench):
        return
    command = ["signoff", "sim", str(CONFIG), name, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(RUNS / f"{name}.{corner}")]
    limit = 60 * (bench.get("minutes", DECK_MINUTES) + SPARE_MINUTES)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=limit)
        output, status = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        output, status = f"{name} {corner}: no result within {limit // 60} minutes\n", -1
    except OSError as error:
        output, status = f"{name} {corner}: signoff did not start ({error})\n", -1
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    (ROOT / RUNS / f"{name}.{corner}.log").write_text(output)
    (ROOT / RUNS / f"{name}.{corner}.exit").write_text(f"{status}\n")


def result(bench, corner):
    """Figures, detail lines and the failure (or None) of one bench at one corner, from its kept run."""
    name = bench["name"]
    if missing_deck(bench):
        return {}, [], f"not run: {missing_deck(bench)} does not exist yet"
    kept = ROOT / RUNS / f"{name}.{corner}.log"
    status = ROOT / RUNS / f"{name}.{corner}.exit"
    if not kept.is_file():
        return {}, [], "failed: no record of a run"
    output = kept.read_text(errors="replace")
    figures = figures_of(output, name, corner)
    log = ROOT / RUNS / f"{name}.{corner}" / "spec" / name / corner / "command.log"
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    details = [line.strip() for line in lines if line.startswith("  ") and not line.rstrip().endswith(", ok")]

    # signoff prints a run's figures only when the run succeeds; the exit status, where kept, must agree.
    exited = status.read_text().strip() if status.is_file() else "0"
    if exited == "0" and figures:
        return figures, details, None
    return figures, details, "failed: " + reason(output, name, corner, log).replace("|", "/")


def figures_of(output, name, corner):
    """The figures of signoff's summary line for one bench at one corner ("ac tt: q=0.94, g0_us=5.84")."""
    figures = {}
    for line in output.splitlines():
        label, colon, summary = line.strip().partition(": ")
        if colon and label == f"{name} {corner}":
            for part in summary.split(", "):
                figure, equals, value = part.partition("=")
                if equals and re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
                    figures[figure] = value
    return figures


def reason(output, name, corner, log):
    """Why a run gave no figures: signoff's own line for the run, else the last line of the bench's log."""
    for line in output.splitlines():
        label, colon, said = line.strip().partition(": ")
        if colon and label == f"{name} {corner}" and not figures_of(line, name, corner):
            return said
    for lines in (log.read_text(errors="replace").splitlines() if log.is_file() else [], output.splitlines()):
        lines = [line.strip() for line in lines if line.strip()]
        if lines:
            return lines[-1]
    return "no output"


# REPORT
def figure_table(name, corners, results, known):
    order = []
    for corner in corners:
        for figure in results[name, corner][0]:
            if figure not in order:
                order.append(figure)
    header = "| Figure | " + " | ".join(corners) + " | Row in the signoff configuration |"
    lines = [header, "|---" * (len(corners) + 2) + "|"]
    for figure in order:
        values = [results[name, corner][0].get(figure, "") for corner in corners]
        lines.append(f"| {figure} | " + " | ".join(values) + f" | {known.get(f'{name}.{figure}', '')} |")
    failures = [results[name, corner][2] or "" for corner in corners]
    if any(failures):
        lines.append("| run | " + " | ".join(failures) + " | |")
    return lines


def report(config, results, known):
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    lines = [
        f"Generated by benches/crossings.py from {CONFIG} (make crossings). Do not edit: rerun the target.",
        "",
        "# Corner crossings",
        "",
        "Each block's shortest bench is run once at the crossings of the specification's process, supply,"
        " temperature and passive ranges that the signoff corners leave out. The figures are on the schematics,"
        " with the tune of each bench done at the crossing itself. The specification's rows hold over the whole of these"
        " ranges, so a row missed at a crossing is listed in signoff/pending, with the crossing.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
        *[f"| {corner['name']} | {corner_text(corner)} |" for corner in config["corner"]],
        "",
        "A failed run is given with the line that says why. Where a figure has a row in the signoff configuration,"
        " the row and its limit are given beside it for reading. Detail lines that a bench marks ok are left out.",
        "",
    ]
    for name in benches:
        lines += [f"## {name}", "", *figure_table(name, corners, results, known), ""]
        detailed = [(corner, results[name, corner][1]) for corner in corners if results[name, corner][1]]
        for corner, details in detailed:
            lines += [f"{name} at {corner}:", "", *[f"- {detail}" for detail in details], ""]
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=f"Run each bench of {CONFIG} at each of its corners and write {REPORT}.")
    parser.add_argument("--from-logs", action="store_true", help=f"rewrite {REPORT} from the runs kept under {RUNS}, running nothing")
    arguments = parser.parse_args()
    config = configuration.load(CONFIG, ROOT)
    if not config.get("corner") or not config.get("bench"):
        sys.exit(f"crossings.py: {CONFIG} has no corners or no benches")
    known = limits()

    jobs = [(bench, corner["name"]) for bench in config["bench"] for corner in config["corner"]]
    if not arguments.from_logs:
        jobs.sort(key=lambda job: -job[0].get("minutes", 0))
        with ThreadPoolExecutor(JOBS) as pool:
            list(pool.map(lambda job: run(*job), jobs))
    done = {(bench["name"], corner): result(bench, corner) for bench, corner in jobs}

    for (name, corner), (figures, _, failure) in sorted(done.items()):
        print(f"{name} at {corner}: " + (failure or ", ".join(f"{figure} = {value}" for figure, value in figures.items())))
    (ROOT / REPORT).write_text(report(config, done, known))
    print(f"wrote {REPORT}")
    failed = sum(1 for _, _, failure in done.values() if failure)
    if failed:
        sys.exit(f"crossings.py: {failed} of {len(done)} runs failed or did not run; {REPORT} lists them")


if __name__ == "__main__":
    main()
