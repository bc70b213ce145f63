#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py  README and datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BEGIN = "<!-- results.py: begin -->"
END = "<!-- results.py: end -->"
SHEET_BEGIN = ".. results.py: begin"
SHEET_END = ".. results.py: end"
STATE = {"pass": "met", "fail": "missed", "open": "missed"}


# ---- Configuration -------------------------------------------------------------

def rows_of(config):
    """Spec rows of a configuration and its includes, each marked locked or not."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += [dict(row, locked=True) for row in rows_of(include)]
    locked = config.endswith(".limits.toml")
    rows += [dict(row, locked=locked) for row in data.get("spec", [])]
    return rows


# ---- Run folders ---------------------------------------------------------------

def start_file(run):
    """The file that signoff writes first in a run folder: a deck's run.sp or a command's header."""
    for name in ("run.sp", "header.spice"):
        if (run / name).exists():
            return run / name
    return None


def bench_runs(spec):
    """Run folders of each bench, and whether its runs simulate the drawn core."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if start_file(run)]
        if not runs:
            raise SystemExit(f"results: {bench.name} has no run folders")
        seconds = 0.0
        for run in runs:
            start = start_file(run)
            ends = [path.stat().st_mtime for path in run.rglob("*") if path.is_file() and path != start]
            seconds += max(ends) - start.stat().st_mtime
        cells = (runs[0] / "cells.spice").read_text()
        netlist = "extracted core" if "extracted by the project" in cells else "schematic"
        benches[bench.name] = dict(runs=len(runs), seconds=seconds, netlist=netlist)
    return benches


def values(spec):
    table = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


# ---- Tables --------------------------------------------------------------------

def number(value):
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.1f}"


def state(item):
    """met or missed, and open where signoff/pending lists the miss."""
    return "open, listed" if item.get("pending") else STATE.get(item["status"], item["status"])


def worst(text):
    """The report's text without its count of values, which the spread column gives."""
    return re.sub(r"; \d+ values from \S+ to [-+.\deE]+", "", text)


def row_table(rows, items, table, benches):
    lines = ["| row | bench | netlist | tt | least to greatest | state | worst, where |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        item = items.get(row["name"])
        if item is None:
            raise SystemExit(f"results: row {row['name']} is not in the report")
        bench = row["figure"].split(".")[0]
        found = table.get(row["name"], [])
        typical = [value for where, value in found if where == "tt"]
        spread = (f"{number(min(v for _, v in found))} to {number(max(v for _, v in found))}"
                  if found else "")
        netlist = benches[bench]["netlist"] if bench in benches else "not run"
        lines.append(f"| {row['name']} | {bench} | {netlist} | "
                     f"{number(typical[0]) if typical else ''} | {spread} | "
                     f"{state(item)} | {worst(item['text'])} |")
    return lines


def time_table(benches):
    lines = ["| bench | netlist | runs | seconds |", "|---|---|---|---|"]
    for name, bench in benches.items():
        lines.append(f"| {name} | {bench['netlist']} | {bench['runs']} | {bench['seconds']:.0f} |")
    total = sum(bench["seconds"] for bench in benches.values())
    lines.append(f"| all | | {sum(b['runs'] for b in benches.values())} | {total:.0f} |")
    return lines


def spec_check(report):
    try:
        check = report["checks"]["spec"]
        return check["items"], check["notes"]
    except (KeyError, TypeError):
        raise SystemExit("results: report.json has no spec check with items and notes") from None


def collect(report_dir, config):
    """Rows, report items, values and bench runs of one sign-off run."""
    path = report_dir / "report.json"
    if not path.exists():
        raise SystemExit(f"results: no report at {path}")
    listed, notes = spec_check(json.loads(path.read_text()))
    items = {item["name"]: item for item in listed}

    # Stretch rows are reported as notes, not items
    for note in notes:
        found = re.match(r"stretch row (\S+), (met|missed) on the \w+: (.*)", note)
        if found:
            items[found[1]] = {"status": "pass" if found[2] == "met" else "fail",
                               "text": f"{found[3]} (stretch)", "stretch": True}
    spec = report_dir / "spec"
    return rows_of(config), items, values(spec), bench_runs(spec)


def tables(report_dir, config):
    rows, items, table, benches = collect(report_dir, config)
    text = ["The locked rows come first.", ""]
    text += row_table([row for row in rows if row["locked"]], items, table, benches)
    text += ["", "The project's own rows are below.", ""]
    text += row_table([row for row in rows if not row["locked"]], items, table, benches)
    text += ["", "Each bench's runs took the seconds below, one thread a run, read from the times "
             "of the files in its run folders.", ""]
    text += time_table(benches)
    return text


# ---- Datasheet -----------------------------------------------------------------

def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"


def conditions(row):
    if "samples" in row:
        where = [f"{row['samples']} samples at tt"]
    else:
        where = [", ".join(row.get("corners", ["every corner"]))]
    for name, setting in row.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        where.append(f"{name} {', '.join(f'{value:g}' for value in settings)}")
    return ", ".join(where)


def sheet_line(row, item, found, benches):
    """Columns of one row: min, typ and max over its corners and samples."""
    bench = row["figure"].split(".")[0]
    typical = [value for where, value in found if where == "tt"]
    spread = [value for _, value in found]
    single = len(found) == 1 and typical
    state_text = state(item)
    if item.get("stretch"):
        state_text += ", stretch"
    return [row["name"],
            number(min(spread)) if spread and not single else "",
            number(typical[0]) if typical else "",
            number(max(spread)) if spread and not single else "",
            limit(row), row.get("unit", ""), conditions(row), bench,
            benches[bench]["netlist"] if bench in benches else "not run", state_text]


def simple_table(header, lines):
    """reStructuredText simple table, every column as wide as its widest cell."""
    widths = [max(len(cells[index]) for cells in [header, *lines]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, text(header), rule, *[text(cells) for cells in lines], rule]


def sheet_table(rows, items, table, benches):
    header = ["Row", "Min", "Typ", "Max", "Limit", "Unit", "Conditions", "Bench", "Netlist",
              "State"]
    lines = []
    for row in rows:
        item = items.get(row["name"])
        if item is None:
            raise SystemExit(f"results: row {row['name']} is not in the report")
        lines.append(sheet_line(row, item, table.get(row["name"], []), benches))
    return simple_table(header, lines)


def characteristics(report_dir, config):
    rows, items, table, benches = collect(report_dir, config)
    text = ["The rows of the specification are listed below.", ""]
    text += sheet_table([row for row in rows if row["locked"]], items, table, benches)
    text += ["", "The project holds the further rows below.", ""]
    text += sheet_table([row for row in rows if not row["locked"]], items, table, benches)
    return text


# ---- Model agreement -----------------------------------------------------------

MODEL_BEGIN = ".. model_agreement: begin"
MODEL_END = ".. model_agreement: end"
MODEL_COLUMNS = (("amp_model_8mv_mvpp", "Model 8 mVpp (mVpp)"),
                 ("amp_transistor_8mv_mvpp", "Transistors 8 mVpp (mVpp)"),
                 ("amp_model_200mv_mvpp", "Model 200 mVpp (mVpp)"),
                 ("amp_transistor_200mv_mvpp", "Transistors 200 mVpp (mVpp)"),
                 ("amp_err_db", "Error (dB)"),
                 ("acquire_model_8mv_ns", "Model acq. 8 mVpp (ns)"),
                 ("acquire_transistor_8mv_ns", "Transistor acq. 8 mVpp (ns)"),
                 ("cpu_model_s", "Model CPU (s)"),
                 ("cpu_transistor_s", "Transistor CPU (s)"))
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def printed(path):
    """The figures that a command printed as 'name = number'."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def model_agreement(report_dir):
    """Per-corner figures of the model_agreement runs, as a reST table."""
    bench = report_dir / "spec" / "model_agreement"
    corners = [corner for corner in CORNER_ORDER if (bench / corner / "command.log").exists()]
    if not corners:
        raise SystemExit(f"results: no model_agreement runs in {bench}")
    lines = []
    for corner in corners:
        found = printed(bench / corner / "command.log")
        missing = [name for name, _ in MODEL_COLUMNS if name not in found]
        if missing:
            raise SystemExit(f"results: model_agreement at {corner} printed no {missing[0]}")
        lines.append([corner, *(number(found[name]) for name, _ in MODEL_COLUMNS)])
    return ["", "The model and the transistors at each corner are listed below.", "",
            *simple_table(["Corner", *(title for _, title in MODEL_COLUMNS)], lines), ""]


# ---- Documents -----------------------------------------------------------------

def rewrite(path, begin, end, lines):
    """Replace the one block between the markers of a document."""
    text = path.read_text()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise SystemExit(f"results: {path.name} must hold one block between {begin} and {end}")
    block = "\n".join([begin, *lines, end])
    path.write_text(pattern.sub(lambda _: block, text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", default="build/signoff/minga")
    parser.add_argument("--config", default="signoff/minga.toml")
    parser.add_argument("--readme")
    parser.add_argument("--datasheet")
    args = parser.parse_args()
    if not args.readme and not args.datasheet:
        parser.error("give --readme, --datasheet or both")

    report = ROOT / args.report
    if args.readme:
        rewrite(ROOT / args.readme, BEGIN, END, tables(report, args.config))

    # The reST comment needs a blank line after it, or the table joins it.
    if args.datasheet:
        lines = ["", *characteristics(report, args.config), ""]
        rewrite(ROOT / args.datasheet, SHEET_BEGIN, SHEET_END, lines)
        rewrite(ROOT / args.datasheet, MODEL_BEGIN, MODEL_END, model_agreement(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
