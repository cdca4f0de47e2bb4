#!/usr/bin/env python3
# Results tables from sign-off's values

import csv
import json
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_hot", "ff_cold"]
CONFIGS = ["ocotillo", "pfd", "cp"]
HEADER = ["row", "where", "value", "unit", "netlist"]
RUNS = {
    "loop.locked": "settling run on the fitted oscillator and dividers, and ten cycles on transistors",
    "loop.power_mw": "ten cycles on transistors",
}
SOURCES = {
    "model": "model, with parameters from the model bench's decks at the corner",
    "logic": "logic bench, RTL in Icarus around a plant typed in from the plan",
    "flow": "routed logic, OpenROAD on sky130hd at the slow Liberty at 100 C and -40 C and the fast Liberty",
}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class ResultsError(Exception):
    pass


def load_config(config):
    """Rows, benches by name and drawn cells of a configuration and of the files it includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows, benches, drawn = [], {}, []
    if "include" in data:
        rows, benches, drawn = load_config(os.path.join(ROOT, data["include"]))
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    library = data.get("library", {})
    if library.get("layout"):
        drawn += [cell for cell in library.get("cells", []) if cell not in drawn]
    return rows, benches, drawn


def deck_cells(text):
    """Subcircuits that a deck instantiates, with pll_core standing for every block."""
    cells = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and "=" not in words[-1]:
            cells.add(words[-1].lower())
        if len(words) > 1 and words[0].lower() == ".include" and words[1].endswith("pll_core.spice"):
            cells.add("pll_core")
    return cells


def bench_cells(bench):
    """Cells that a bench simulates: a command's list, or what its deck instantiates."""
    if "cell" in bench:
        cells = bench["cell"]
        return {cells} if isinstance(cells, str) else set(cells)
    if "deck" in bench:
        with open(os.path.join(ROOT, bench["deck"])) as handle:
            return deck_cells(handle.read())
    return set()


def drawn_text(cells, drawn):
    """Words naming the drawn cells among a bench's cells, or nothing."""
    used = [cell for cell in drawn if cell in cells or "pll_core" in cells]
    if not used:
        return ""
    return f", {' and '.join(used)} extracted"


def read_values(path):
    """Rows of sign-off's values.csv as (row, where, value, netlist); a missing, empty or garbled file fails."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError:
        raise ResultsError(f"no values file {path}") from None
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise ResultsError(f"{path}: the first line is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, value, _, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {value!r} is not a number") from None
        if not row or not where:
            raise ResultsError(f"{path}:{number}: no row or no corner")
        values.append((row, where, number_value, netlist))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def corner_of(where, corners=CORNERS):
    """Corner named by a values.csv place (tt, tt sample 3, or tt, 3sigma of 8 samples), or None."""
    for corner in corners:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + ","):
            return corner
    return None


def statistic_of(where):
    """The statistic that sign-off took over the samples at a place (3sigma of 8 samples), or None."""
    corner, comma, rest = where.partition(",")
    return rest.strip() or None if comma else None


def row_values(values, row, corner):
    """Values judged for one row at one corner, the netlists that gave them, and whether they are mismatch samples."""
    found = [(value, netlist, where) for name, where, value, netlist in values
             if name == row and corner_of(where) == corner]
    samples = any(" sample " in f"{where} " for _, _, where in found)
    return [value for value, _, _ in found], {netlist for _, netlist, _ in found}, samples


def worst(values, low, high):
    """The value farthest outside, or nearest to, the limit that binds."""
    if not values:
        return None
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    if low is not None and high is not None:
        middle = 0.5 * (low + high)
        return max(values, key=lambda value: abs(value - middle))
    raise ResultsError("a row has no limit")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def row_verdicts(report):
    """Sign-off's status of each spec row in a report.json, by row name."""
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ResultsError("the report has no spec check") from None
    verdicts = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise ResultsError("a spec item of the report has no name or status")
        verdicts[item["name"]] = (item["status"], "pending" in item)
    return verdicts


def verdict_text(row, verdicts):
    if row["name"] not in verdicts:
        return "stretch row, gates nothing" if row.get("stretch") else "not judged"
    status, pending = verdicts[row["name"]]
    if status == "pass":
        return "met"
    if row.get("stretch"):
        return "missed, stretch"
    return "missed, listed as pending" if pending else "missed"


def table(config, values, verdicts, about=False):
    head = "| Row | What it is | Limit | tt | ss_hot | ff_cold | Source | Verdict |" if about else \
        "| Row | Limit | tt | ss_hot | ff_cold | Source | Verdict |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    rows, benches, drawn = load_config(config)
    for row in rows:
        bench, _ = row["figure"].split(".", 1)
        corners = row.get("corners", CORNERS)
        cells, netlists = [], set()
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            found, kinds, sampled = row_values(values, row["name"], corner)
            netlists |= kinds
            value = worst(found, row.get("min"), row.get("max"))
            if value is None:
                cells.append("no value")
            else:
                count = ""
                statistics = {statistic_of(where) for name, where, _, _ in values
                              if name == row["name"] and corner_of(where) == corner}
                if len(statistics) == 1 and None not in statistics:
                    count = f" ({statistics.pop()})"
                elif len(found) > 1:
                    count = f" ({len(found)} samples)" if sampled else f" (worst of {len(found)})"
                cells.append(f"{value:.4g}{count}")
        if netlists:
            source = SOURCES.get(bench, f"{bench} bench")
            if bench not in SOURCES:
                source = " and ".join(NETLISTS.get(kind, kind) for kind in sorted(netlists)) + ", " + source
            if bench in benches:
                source += drawn_text(bench_cells(benches[bench]), drawn)
            if row["figure"] in RUNS:
                source += f" ({RUNS[row['figure']]})"
        elif bench in benches:
            source = f"{bench} bench gave no value in this run"
        else:
            source = "not built yet"
        if row.get("stretch"):
            source += ", stretch"
        described = f" {row.get('about', '')} |" if about else ""
        lines.append(f"| {row['name']} |{described} {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source} | {verdict_text(row, verdicts)} |")
    return "\n".join(lines)


BEGIN = "<!-- Results table: generated by doc/results.py from a sign-off run; do not edit. -->"
END = "<!-- End of the generated results table -->"


def replace_section(text, section):
    """Text with the part between the generated table's markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the file must hold the results table's two markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{section}\n\n{END}{tail}"


def read_report(build):
    path = os.path.join(build, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
        report["verdict"]
    except (OSError, ValueError, KeyError, TypeError):
        raise ResultsError(f"no verdict in {path}, so the folder holds no whole sign-off run") from None
    return report


def run_name(build):
    """The commit and verdict of the whole sign-off run in a build folder."""
    verdict = read_report(build)["verdict"]
    tree = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(build))))
    try:
        commit = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        # doc/ and the README are left out, because the plots and these tables are rewritten after the run
        dirty = subprocess.run(["git", "-C", tree, "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc", ":!README.md"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ResultsError(f"{tree} is not a git checkout, so the run's commit is unknown") from None
    if not commit:
        raise ResultsError(f"{tree} has no commit")
    changed = ", with uncommitted changes" if dirty else ""
    return f"the sign-off run of commit {commit}{changed}, verdict SIGNOFF {verdict}"


def config_tables(builds, about=False):
    """One titled table a configuration, each from its own run's values.csv and report.json."""
    parts = []
    for name in CONFIGS:
        build = builds[name]
        report = read_report(build)
        values = read_values(os.path.join(build, "spec", "values.csv"))
        config = os.path.join(ROOT, "signoff", f"{name}.toml")
        parts.append(f"### {name}\n\nFigures from {run_name(build)}.\n\n"
                     + table(config, values, row_verdicts(report), about))
    return "\n\n".join(parts)


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff")
    builds = {name: os.path.join(top, name) for name in CONFIGS}
    try:
        tables = config_tables(builds)
        sheet_tables = config_tables(builds, about=True)
    except ResultsError as problem:
        print(f"results: {problem}")
        return 1
    text = (
        "<!-- Generated by doc/results.py from sign-off's values.csv and report.json; do not edit. -->\n\n"
        "Each figure is the worst value that sign-off judged at its corner (over the mismatch samples where the row "
        "has them), and each verdict is sign-off's own.\n\n" + tables + "\n"
    )
    out = os.path.join(ROOT, "doc", "results.md")
    with open(out, "w") as handle:
        handle.write(text)
    print(f"results: wrote {out} from {top}")

    # the same tables in the README, and with each row's meaning in the datasheet
    for path, section in ((os.path.join(ROOT, "README.md"), tables),
                          (os.path.join(ROOT, "doc", "datasheet.md"), sheet_tables)):
        with open(path) as handle:
            text = handle.read()
        try:
            text = replace_section(text, section)
        except ResultsError as problem:
            print(f"results: {path}: {problem}")
            return 1
        with open(path, "w") as handle:
            handle.write(text)
        print(f"results: rewrote the results tables of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
