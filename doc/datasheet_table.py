import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt_027C_1v80"
DIGITS = {"deg": 1, "%": 3, "V": 3, "uA": 3, "fF": 1}
BLOCKS = ("rfin", "core", "bias", "load", "cmfb", "lolim")
# each top level's file includes every block of its variant
TOP_CELLS = {
    "diomix": BLOCKS,
    "diomix_iq": ("rfin", "core_iq", "bias", "bias_iq", "load_iq", "cmfb", "lodiv", "lophase"),
}
ORDER = ("diomix", "diomix_iq", "core", "bias", "lolim", "cmfb", "load", "rfin")


def git_describe():
    result = subprocess.run(
        ["git", "describe", "--always", "--dirty"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    return result.stdout.strip()


def number(value, unit):
    return f"{value:.{DIGITS.get(unit, 2)}f}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']} {unit}"
    if "min" in spec:
        return f">= {spec['min']} {unit}"
    return f"<= {spec['max']} {unit}"


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


# RUN FOLDERS

class Run:
    def __init__(self, name, folder):
        self.folder = Path(folder)
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            sys.exit(f"error: {values} is missing; run signoff first")
        self.values = {}
        with values.open(newline="") as handle:
            for line in csv.DictReader(handle):
                self.values.setdefault(line["row"], []).append(line)

        report = self.folder / "report.json"
        if not report.is_file():
            sys.exit(f"error: {report} is missing; the table takes whole signoff runs only")
        self.report = json.loads(report.read_text())
        self.name = self.report["name"]
        if self.name != name:
            sys.exit(f"error: {folder} holds a run of {self.name}, not of {name}")
        self.limits = {}
        self.config = {}
        for path, table in read_config(ROOT / "signoff" / f"{name}.toml"):
            merge(self.limits if path.name.endswith(".limits.toml") else self.config, table)

        self.extracted = []
        self.schematic = []
        for netlist in sorted((self.folder / "netlists").glob("*.spice")):
            first = netlist.read_text().splitlines()[0]
            if netlist.name.endswith(".schematic.spice"):
                self.schematic.append(netlist.name.removesuffix(".schematic.spice"))
            elif "extracted" in first:
                self.extracted.append(netlist.stem)
            else:
                sys.exit(f"error: cannot tell how {netlist} was made")

    def changed_inputs(self):
        changed = []
        for path, digest in self.report.get("inputs", {}).items():
            if path.startswith("build/"):
                continue
            source = ROOT / path
            if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
                changed.append(path)
        return changed

    def source(self, bench):
        # signoff writes "schematic" in values.csv for kind models even where a cell is extracted,
        # so the source is read from the netlists that the run simulated and from the deck's includes.
        schematic = set(self.schematic)
        for entry in self.config.get("bench", []):
            if entry["name"] == bench and "deck" in entry:
                deck = (ROOT / entry["deck"]).read_text()
                for name in re.findall(r"^\.include\s+cells/(\w+)\.spice", deck, re.MULTILINE):
                    schematic.update(TOP_CELLS.get(name, [name]))
        return blocks_text(self.extracted, schematic - set(self.extracted))


def read_config(path):
    """A configuration and the files that it includes, each as (path, table), includes first."""
    table = tomllib.loads(path.read_text())
    include = table.pop("include", [])
    found = []
    for name in [include] if isinstance(include, str) else include:
        found += read_config(ROOT / name)
    return found + [(path, table)]


def merge(into, table):
    """Included files add up: arrays of tables are joined, other keys taken as they are."""
    for key, value in table.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            into.setdefault(key, []).extend(value)
        else:
            into.setdefault(key, value)


def blocks_text(extracted, schematic):
    if set(extracted) >= set(BLOCKS):
        return "every block extracted (C only)"
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted (C only)")
    if schematic:
        parts.append(", ".join(sorted(schematic)) + " schematic")
    return "; ".join(parts)


def configurations():
    names = [path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
    return sorted(names, key=lambda name: (ORDER.index(name) if name in ORDER else len(ORDER), name))


# TABLE ROWS

def where_parts(where):
    corner, _, rest = where.partition(" ")
    return corner, rest


def figures(spec, lines):
    unit = spec.get("unit", "")
    values = [(float(line["value"]), line["where"]) for line in lines]
    worst_value, worst_where = min(values, key=lambda item: margin(spec, item[0]))
    corner, detail = where_parts(worst_where)
    samples = spec.get("samples")
    if samples:
        detail = f"{detail}, worst of {len(values)}"
    worst = f"{number(worst_value, unit)} {unit} at {corner}"
    if detail:
        worst += f" ({detail})"

    typical = [(value, where) for value, where in values if where_parts(where)[0] == TYPICAL]
    if not typical:
        typical_text = "not held at this corner"
    elif samples:
        low = min(value for value, _ in typical)
        high = max(value for value, _ in typical)
        typical_text = f"{number(low, unit)} to {number(high, unit)} {unit} over {len(typical)} samples"
    else:
        typical_text = ", ".join(number(value, unit) for value, _ in typical) + f" {unit}"
        if len(typical) > 1:
            typical_text += " (" + ", ".join(where_parts(where)[1] for _, where in typical) + ")"
    return worst, typical_text


def pending_keys():
    path = ROOT / "signoff" / "pending"
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def table_rows(runs):
    rows = []
    pending = pending_keys()
    for run in runs:
        benches = {entry["name"] for entry in run.config.get("bench", [])}
        # the specification's rows first, then the project's own rows and goals of the same configuration
        specs = [(spec, "") for spec in run.limits.get("spec", [])]
        specs += [(spec, ", project row") for spec in run.config.get("spec", [])]
        for spec, kind in specs:
            limit = limit_text(spec) + (", stretch" if spec.get("stretch") else "") + kind
            bench = spec["figure"].split(".")[0]
            lines = run.values.get(spec["name"])
            if bench == "model":
                source = "model, from block runs with " + (", ".join(run.extracted) or "no block") + " extracted"
            else:
                source = run.source(bench)
            if lines:
                worst, typical = figures(spec, lines)
                made_by = run.name
            elif bench not in benches:
                worst = typical = "no bench"
                made_by = run.name
            else:
                worst = typical = "no figure"
                made_by = run.name
            if f"{run.name}:spec:{spec['name']}" in pending:
                worst += ", open (signoff/pending)"
            rows.append([spec["name"], limit, worst, typical, source, made_by])
        for goal in run.config.get("goal", []):
            # a layout figure carries its unit in its name (wiring_fF, area_um2)
            figure = goal["figure"]
            goal = {"unit": figure.rsplit("_", 1)[-1], **goal}
            value = run.report.get("figures", {}).get(figure)
            cell = figure.split(".")[0]
            source = f"{cell} extracted (C only)" if cell in run.extracted else "schematic"
            worst = f"{number(value, goal['unit'])} {goal['unit']}" if value is not None else "not yet run"
            rows.append([figure, limit_text(goal) + ", project goal", worst, "no corner (layout figure)", source, run.name])
    return rows


# OUTPUT

def rst_table(rows):
    header = ["Row", "Limit", "Worst figure and corner", f"Typical ({TYPICAL})", "Source", "Run"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff", help="folder that holds a run folder NAME for each configuration")
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    args = parser.parse_args()

    names = configurations()
    runs = [Run(name, Path(args.runs) / name) for name in names]
    rows = table_rows(runs)

    lines = [
        f".. Generated by doc/datasheet_table.py (make datasheet) from the run folders in {args.runs}",
        f".. at git commit {git_describe()}. Edit the script or rerun signoff, never this file.",
        "",
    ]
    lines += rst_table(rows)
    lines.append("")
    for run in runs:
        changed = run.changed_inputs()
        sentence = f"The {run.name} run is ``signoff run signoff/{run.name}.toml``, read from ``{args.runs}/{run.name}``"
        if changed:
            sentence += ". These inputs have changed since it ran: " + ", ".join(changed) + "."
        else:
            sentence += ", and its inputs equal the sources at this commit."
        lines += [sentence, ""]

    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
