#!/usr/bin/env python3
# Results table from a sign-off run

import glob
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_hot", "ff_cold"]
RUNS = {
    "loop.locked": "settling run on the fitted oscillator and dividers, and ten cycles on transistors",
    "loop.power_mw": "ten cycles on transistors",
}
SOURCES = {
    "model": "model, with parameters from the model bench's decks at the corner",
    "logic": "logic bench, RTL in Icarus around the nominal model",
    "flow": "routed logic, OpenROAD on sky130hd at the slow Liberty at 100 C and -40 C and the fast Liberty",
}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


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


def read_figures(path):
    """Every 'name = number' line of a run log; the last value of a name wins."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def corner_values(build, bench, name, corner):
    """Values of one figure over the runs (samples) of one bench at one corner."""
    values = []
    base = os.path.join(build, "spec", bench)
    folders = glob.glob(os.path.join(base, corner)) + glob.glob(os.path.join(base, f"{corner}_sample_*"))
    for folder in sorted(folders):
        found = {}
        for log in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, log)
            if os.path.isfile(path):
                found.update(read_figures(path))
        if name in found:
            values.append(found[name])
    return values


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


def table(config, build, about=False):
    lines = [
        "| Row | Limit | tt | ss_hot | ff_cold | Source |",
        "|---|---|---|---|---|---|",
    ]
    if about:
        lines = ["| Row | What it is | Limit | tt | ss_hot | ff_cold | Source |", "|---|---|---|---|---|---|---|"]
    rows, benches, drawn = load_config(config)
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        corners = row.get("corners", CORNERS)
        cells = []
        measured = False
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            values = corner_values(build, bench, name, corner)
            value = worst(values, row.get("min"), row.get("max"))
            if value is None:
                cells.append("not run")
            else:
                measured = True
                samples = f" ({len(values)} samples)" if len(values) > 1 else ""
                cells.append(f"{value:.4g}{samples}")
        if measured:
            source = SOURCES.get(bench, f"schematic, {bench} bench")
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
        lines.append(f"| {row['name']} |{described} {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


BEGIN = "<!-- Results table: generated by doc/results.py from a sign-off run; do not edit. -->"
END = "<!-- End of the generated results table -->"


def replace_section(text, section):
    """Text with the part between the generated table's markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the datasheet must hold the results table's two markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{section}\n\n{END}{tail}"


def run_name(build):
    """The commit and verdict of the whole sign-off run in a build folder."""
    path = os.path.join(build, "report.json")
    try:
        with open(path) as handle:
            verdict = json.load(handle)["verdict"]
    except (OSError, ValueError, KeyError):
        raise ResultsError(f"no verdict in {path}, so the folder holds no whole sign-off run") from None
    tree = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(build))))
    try:
        commit = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        # doc/ is left out, because the plots and this table are rewritten after the run
        dirty = subprocess.run(["git", "-C", tree, "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ResultsError(f"{tree} is not a git checkout, so the run's commit is unknown") from None
    if not commit:
        raise ResultsError(f"{tree} has no commit")
    changed = ", with uncommitted changes" if dirty else ""
    return f"the sign-off run of commit {commit}{changed}, verdict SIGNOFF {verdict}"


def main():
    config = os.path.join(ROOT, "signoff", "ocotillo.toml")
    build = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "ocotillo")
    if not os.path.isdir(os.path.join(build, "spec")):
        print(f"results: no sign-off run in {build}")
        return 1
    try:
        run = run_name(build)
    except ResultsError as problem:
        print(f"results: {problem}")
        return 1
    text = (
        "<!-- Generated by doc/results.py from a sign-off run; do not edit. -->\n\n"
        f"Figures from {run}. "
        "Each is the worst value at its corner over its runs (mismatch samples where the row has them). "
        "The verdict on each row is the sign-off's own.\n\n" + table(config, build) + "\n"
    )
    out = os.path.join(ROOT, "doc", "results.md")
    with open(out, "w") as handle:
        handle.write(text)
    print(f"results: wrote {out} from {build}")

    # the same table, with each row's meaning, in the datasheet
    datasheet = os.path.join(ROOT, "doc", "datasheet.md")
    with open(datasheet) as handle:
        sheet = handle.read()
    section = f"Figures from {run}.\n\n" + table(config, build, about=True)
    try:
        sheet = replace_section(sheet, section)
    except ResultsError as problem:
        print(f"results: {datasheet}: {problem}")
        return 1
    with open(datasheet, "w") as handle:
        handle.write(sheet)
    print(f"results: rewrote the results table of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
