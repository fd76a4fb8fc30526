"""Datasheet figure tables from the reports of signoff runs."""

import argparse
import csv
import hashlib
import json
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["mirrortrim", "crossings", "mt_core"]
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figures come from the model or the logic. The model's bench
# lists cells because it fits its parameters to them, so the name decides.
NOT_CIRCUITS = {
    "model": "model, with parameters from the extracted core",
    "logic": "model with the RTL",
    "reset": "RTL",
    "flow": "routed logic",
}


class TableError(Exception):
    """A report or configuration that the table cannot be made from."""


# Configuration

def load_configuration(path, root):
    """The configuration with its included files merged, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        _merge(merged, load_configuration(root / name, root))
    _merge(merged, data)
    return merged


def _merge(into, more):
    for key, value in more.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            _merge(into[key], value)
        else:
            raise TableError(f"{key} is set in more than one included file")


def configured_cells(configuration):
    """{cell: True when it is simulated from its extracted layout}."""
    library = configuration.get("library", {})
    cells = {name: bool(library.get("layout")) for name in library.get("cells", [])}
    for entry in configuration.get("cell", []):
        cells[entry["name"]] = bool(entry.get("layout", library.get("layout")))
    return cells


def bench_source(configuration, name, root):
    """Where a bench's figures come from, in words: extracted, schematic or model."""
    benches = {entry["name"]: entry for entry in configuration.get("bench", [])}
    if name not in benches:
        raise TableError(f"no [[bench]] {name} in the configuration")
    entry = benches[name]
    if name in NOT_CIRCUITS:
        return NOT_CIRCUITS[name]
    cells = configured_cells(configuration)
    if "cell" in entry:
        listed = [entry["cell"]] if isinstance(entry["cell"], str) else entry["cell"]
        extracted = [cell for cell in listed if cells.get(cell)]
        plain = [cell for cell in listed if not cells.get(cell)]
    elif "deck" in entry:
        extracted, plain = deck_cells(root / entry["deck"], cells, root)
    else:
        raise TableError(f"bench {name} lists no cell and has no deck, and its source is not known")
    if not extracted and not plain:
        raise TableError(f"bench {name} reaches no cell")
    words = []
    if extracted:
        words.append("extracted " + ", ".join(extracted))
    if plain:
        words.append("schematic " + ", ".join(plain))
    return "; ".join(words)


def deck_cells(deck, cells, root):
    """(extracted, schematic) cells that a deck instantiates through its includes.

    A cell counts as schematic when it is configured without a layout, or when the
    deck includes its definition from a netlist that xschem wrote (a leaf schematic).
    """
    used, leaves = [], set()
    _scan(Path(deck), cells, root, used, leaves, set())
    found = sorted({name for name in used if name in cells or name in leaves})
    return [name for name in found if cells.get(name)], [name for name in found if not cells.get(name)]


def _scan(path, cells, root, used, leaves, seen):
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise TableError(f"{path}: included file not found")
    text = path.read_text()
    from_xschem = text.startswith("** sch_path:")
    lines, skipping = [], None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            # signoff drops a deck's own copy of a configured cell
            if words[1] in cells:
                skipping = words[1]
            elif from_xschem:
                leaves.add(words[1])
        elif first == ".ends":
            skipping = None
        elif first == ".include" and len(words) > 1:
            _scan(Path(words[1].replace("$ROOT", str(root))), cells, root, used, leaves, seen)
        elif first.startswith("x") and not skipping:
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                used.append(nodes[-1])


# Report

def read_report(folder, name):
    """(report, values) of one signoff run: report.json and its spec/values.csv."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise TableError(f"{path}: not the report of {name}")
    for key in ("verdict", "version", "checks"):
        if key not in report:
            raise TableError(f"{path}: no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise TableError(f"{path}: no spec check with items and notes")
    if "spec" in report.get("not_run", []):
        raise TableError(f"{path}: the spec check was not run")
    return report, read_values(folder / "spec" / "values.csv")


def read_values(path):
    """{row: [(where, value)]} from values.csv."""
    if not path.is_file():
        raise TableError(f"{path}: no table of values")
    values = {}
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != VALUE_HEADER:
            raise TableError(f"{path}: the header is not {','.join(VALUE_HEADER)}")
        for number, fields in enumerate(table, start=2):
            if len(fields) != len(VALUE_HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise TableError(f"{path}:{number}: '{fields[2]}' is not a number") from None
            if not math.isfinite(value) or not fields[0] or not fields[1]:
                raise TableError(f"{path}:{number}: no row, place or finite value")
            values.setdefault(fields[0], []).append((fields[1], value))
    return values


def row_status(report, row, measured):
    """(status, pending reason or '') of a row as the report gives it."""
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        for note in spec["notes"]:
            found = re.match(rf"stretch row {re.escape(row['name'])}, ([^:]+):", note)
            if found:
                # the Source column says which netlists were simulated
                status = found.group(1).replace(" on the schematic", "")
                if measured == (status == "not measured"):
                    raise TableError(f"stretch row {row['name']} is {status} in the report, with {'' if measured else 'no '}values")
                return f"stretch, {status}", ""
        raise TableError(f"stretch row {row['name']} is not in the report")
    for item in spec["items"]:
        if item.get("name") != row["name"]:
            continue
        if item.get("status") not in ("pass", "fail", "error"):
            raise TableError(f"row {row['name']} has status {item.get('status')!r}")
        if item["status"] == "pass" and not measured:
            raise TableError(f"row {row['name']} is met in the report but has no value")
        status = "met" if item["status"] == "pass" else "missed" if measured else "not measured"
        return status, item.get("pending", "")
    raise TableError(f"row {row['name']} is not in the report")


# Figures

def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def worst(values, row):
    """The value with the least margin to the row's limits; with no limit, None."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return None

    def margin(value):
        return min(bar for bar in (None if low is None else value - low, None if high is None else high - value)
                   if bar is not None)

    return min(values, key=margin)


def corner_text(values, row):
    if len(values) == 1:
        return _number(values[0])
    chosen = worst(values, row)
    if chosen is None:
        return f"{_number(min(values))} to {_number(max(values))}"
    return f"{_number(chosen)} (worst of {len(values)})"


def _number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {_number(row['min'])}{unit}")
    if row.get("max") is not None:
        parts.append(f"at most {_number(row['max'])}{unit}")
    text = ", ".join(parts) or (f"reported, in{unit}" if unit else "reported")
    statistic = row.get("statistic")
    if row.get("samples"):
        text += f", {statistic} of {row['samples']} samples" if statistic else f", each of {row['samples']} samples"
    return text


def figure_rows(configuration, report, values, root):
    """One line of the table for each [[spec]] row of the configuration."""
    corners = [corner["name"] for corner in configuration.get("corner", [])]
    if not corners:
        raise TableError("the configuration has no corner")
    lines = []
    for row in configuration.get("spec", []):
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        status, pending = row_status(report, row, bool(found))
        by_corner = {}
        for where, value in found:
            corner = corner_of(where)
            if corner not in corners:
                raise TableError(f"row {row['name']}: a value at {where}, which is no corner of the configuration")
            by_corner.setdefault(corner, []).append(value)
        wanted = row.get("corners", corners)
        if found and set(by_corner) != set(wanted):
            raise TableError(f"row {row['name']}: values at {', '.join(by_corner)}, but the row is judged at {', '.join(wanted)}")
        if pending and status in ("missed", "not measured"):
            status += " (pending)"
        cells = [corner_text(by_corner[corner], row) if corner in by_corner else "" for corner in corners]
        lines.append([row.get("about", row["name"]), row["name"], limit_text(row), *cells, status,
                      bench_source(configuration, bench, root), bench])
    return corners, lines


# Output

def rst_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(("   * - " + line[0]).rstrip())
        out.extend(("     - " + cell).rstrip() for cell in line[1:])
    return "\n".join(out) + "\n"


def checks_text(report):
    states = [f"{name} {check['status']}" for name, check in report["checks"].items()
              if isinstance(check, dict) and check.get("status") not in (None, "n/a")]
    return ", ".join(states)


def build(run, names, label, command, config_dir, root):
    sections, origins = [], []
    for name in names:
        folder = Path(run) / name
        report, values = read_report(folder, name)
        configuration = load_configuration(Path(config_dir) / f"{name}.toml", root)
        corners, lines = figure_rows(configuration, report, values, root)
        digest = hashlib.sha256((folder / "report.json").read_bytes()).hexdigest()[:12]
        origins.append(f"{name} {report['verdict']} (report {digest})")
        header = ["Figure", "Row", "Limit", *corners, "Status", "Source", "Bench"]
        title = f"{name}: verdict {report['verdict']}, signoff {report['version']}"
        sections.append(rst_table(title, header, lines) + f"\nChecks of this run: {checks_text(report)}.\n")
    first = (f".. Generated by `{command}` (tools/datasheet_table.py) from the signoff runs in {run}"
             f" ({label}): {', '.join(origins)}. Do not edit by hand.")
    return first + "\n\n" + "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder holding NAME/report.json for each configuration")
    parser.add_argument("--out", required=True)
    parser.add_argument("--configs", default=",".join(CONFIGURATIONS), help="configuration names, with commas")
    parser.add_argument("--label", default="", help="which run this is, for the first line")
    parser.add_argument("--command", default="", help="the command to name in the first line")
    parser.add_argument("--config-dir", default=str(ROOT / "signoff"))
    parser.add_argument("--root", default=str(ROOT), help="project root that include paths and $ROOT start from")
    args = parser.parse_args(argv)
    command = args.command or "python3 " + " ".join(shlex.quote(word) for word in ["tools/datasheet_table.py", *(argv or sys.argv[1:])])
    try:
        text = build(args.run, args.configs.split(","), args.label or "run not labelled", command,
                     args.config_dir, Path(args.root))
    except (TableError, KeyError, TypeError) as error:
        print(f"no table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
