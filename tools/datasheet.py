#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last sign-off runs and doc/datasheet.in.md."""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDERS = ["build/signoff/frond_clock", "build/signoff/frond_clock_cp"]
TEMPLATE = "doc/datasheet.in.md"
OUTPUT = "doc/datasheet.md"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

MODEL = "model (fitted from block simulations at the corner)"
BENCH_SOURCES = {
    "logic": "RTL simulation (Icarus)",
    "flow": "routed netlist (OpenROAD)",
    "budget": "estimate from device noise",
}
CELL_WORDS = {"fc_cp": "pump"}

PLOTS = [
    ("vco_tuning.png", "tuning curves of the bands at tt"),
    ("lock_transient.png", "lock transient on transistors at tt"),
    ("model_vs_transistors.png", "model against transistors on the same phase step at tt"),
    ("phase_noise.png", "phase noise by source"),
    ("fc_cp_layout.png", "charge pump layout"),
]


class DatasheetError(Exception):
    pass


# CONFIGURATION

def load_config(root, name):
    path = os.path.join(root, "signoff", f"{name}.toml")
    config = _read_toml(path)
    included = config.pop("include", [])
    for part in [included] if isinstance(included, str) else included:
        extra = _read_toml(os.path.join(root, part))
        for key, value in extra.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    config["path"] = os.path.relpath(path, root)
    config["benches"] = {bench["name"]: bench for bench in config.get("bench", [])}
    config["drawn"] = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if config.get("library", {}).get("layout"):
        config["drawn"] |= set(config["library"].get("cells", []))
    if not config.get("corner"):
        raise DatasheetError(f"{path}: no [[corner]] entries")
    return config


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError as exc:
        raise DatasheetError(f"missing configuration {path}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"garbled configuration {path}: {exc}") from exc


def config_name(folder):
    return os.path.basename(os.path.normpath(folder)).split(".sim.")[0]


# SIGN-OFF TABLES

def read_table(path):
    try:
        with open(path) as stream:
            lines = [line.rstrip("\n") for line in stream if line.strip()]
    except FileNotFoundError as exc:
        raise DatasheetError(f"missing {path}") from exc
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1]) != {"|", "-"}:
        raise DatasheetError(f"{path}: not a sign-off table (header {lines[:1]})")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: garbled line: {line}")
        row = dict(zip(["label", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells))
        if not row["label"] or not row["status"]:
            raise DatasheetError(f"{path}:{number}: a row needs its name and status: {line}")
        rows.append(row)
    return rows


def _cells(line):
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    parts = re.split(r"(?<!\\) \| ", line[2:-2])
    return [part.strip().replace(r"\|", "|") for part in parts]


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError as exc:
        raise DatasheetError(f"missing {path}") from exc
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number}: garbled line: {','.join(line)}")
        try:
            number_value = float(line[2])
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: {line[2]!r} is not a number")
        values.append(dict(zip(VALUES_HEADER, line), number=number_value))
    return values


def _where(text, corners, path):
    """The corner, the mismatch sample and the point of a row's at (as 'temp=-40 vdd=1.71') that
    a value's where names."""
    found = re.fullmatch(r"(\S+)(?: sample (\d+))?((?: [\w.]+=\S+)*)", text)
    if not found or found.group(1) not in corners:
        raise DatasheetError(f"{path}: unknown corner {text!r}")
    sample = int(found.group(2)) if found.group(2) else None
    return found.group(1), sample, found.group(3).strip()


def _points(spec):
    """How many points of its at a row holds at each corner, one for a row without at."""
    count = 1
    for value in spec.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def _short(number):
    return f"{number:.5g}"


# ONE RUN

def read_rows(folder, root):
    """The rows of a sign-off run's table, each with its configuration entry and its values."""
    name = config_name(folder)
    config = load_config(root, name)
    corners = [corner["name"] for corner in config["corner"]]
    spec_folder = os.path.join(folder, "spec")
    table = read_table(os.path.join(spec_folder, "table.md"))
    values_path = os.path.join(spec_folder, "values.csv")
    values = read_values(values_path)

    # table rows to configuration rows
    unused = list(config.get("spec", []))
    matched = []
    for row in table:
        spec = next((one for one in unused if (one.get("about") or one["name"]) == row["label"]), None)
        if spec is None:
            raise DatasheetError(f"{spec_folder}/table.md: row {row['label']!r} is not in {config['path']}")
        unused.remove(spec)
        matched.append((row, spec))
    simulated = ".sim." in os.path.basename(os.path.normpath(folder))
    if unused and not simulated:
        raise DatasheetError(f"{config['path']}: rows missing from {spec_folder}/table.md: "
                             + ", ".join(spec["name"] for spec in unused))

    by_row = {}
    names = {spec["name"] for _, spec in matched}
    for value in values:
        if value["row"] not in names:
            raise DatasheetError(f"{values_path}: row {value['row']!r} is not in table.md")
        value["corner"], value["sample"], value["point"] = _where(value["where"], corners, values_path)
        by_row.setdefault(value["row"], []).append(value)

    rows = []
    for row, spec in matched:
        found = by_row.get(spec["name"], [])
        _check_agreement(row, found, spec["name"], spec_folder)
        if found and not simulated:
            _check_complete(spec, found, corners, spec_folder)
        rows.append((row, spec, found))
    return dict(name=name, config=config, corners=corners, spec_folder=spec_folder, simulated=simulated,
                rows=rows)


def read_run(folder, root):
    read = read_rows(folder, root)
    name, config, corners, spec_folder = read["name"], read["config"], read["corners"], read["spec_folder"]
    if read["simulated"]:
        command = f"signoff sim {config['path']} {os.path.basename(os.path.normpath(folder)).split('.sim.')[1]}"
        missing = [failure for failure in judge_sim(read, read_pending(root))["failed"] if failure["figure"]]
        if missing:
            raise DatasheetError(f"{spec_folder}: the datasheet needs figures that the run did not give: "
                                 + "; ".join(failure["text"] for failure in missing))
    else:
        command = f"signoff run {config['path']}"

    rows = []
    for row, spec, found in read["rows"]:
        bench = spec.get("figure", "").split(".")[0]
        if bench not in config["benches"]:
            raise DatasheetError(f"{config['path']}: row {spec['name']} names bench {bench!r}, which is not configured")
        rows.append(dict(
            name=spec["name"], label=row["label"], limit=row["limit"], unit=row["unit"],
            status=row["status"], figures=_figures(row, found, corners, spec_folder),
            source=_source(config, spec, bench, found, spec_folder) if found else "",
            run=_run(command, bench, found, corners)))
    return dict(name=name, config=config, folder=folder, command=command, corners=corners,
                verdict=_verdict(folder, command), rows=rows)


def _check_agreement(row, found, name, spec_folder):
    measured = not row["status"].startswith("not measured")
    if measured and not found:
        raise DatasheetError(f"{spec_folder}: row {name} is {row['status']!r} in table.md "
                             "and has no value in values.csv")
    if not measured:
        if found:
            raise DatasheetError(f"{spec_folder}: row {name} is not measured in table.md "
                                 "and has values in values.csv")
        return
    at_worst = [value for value in found if value["where"] == row["where"]]
    numbers = [value["number"] for value in found]
    if (len(at_worst) != 1 or _short(at_worst[0]["number"]) != row["worst"]
            or _short(min(numbers)) != row["least"] or _short(max(numbers)) != row["greatest"]):
        raise DatasheetError(f"{spec_folder}: row {name}: table.md has worst {row['worst']} at {row['where']!r}, "
                             f"least {row['least']}, greatest {row['greatest']}, which values.csv does not give")
    for value in found:
        if value["unit"] != row["unit"]:
            raise DatasheetError(f"{spec_folder}: row {name} is in {row['unit']!r} in table.md "
                                 f"and {value['unit']!r} in values.csv")


def _check_complete(spec, found, corners, spec_folder):
    samples = [value for value in found if value["sample"] is not None]
    if spec.get("samples"):
        complete = len(samples) == len(found) == spec["samples"]
        wanted = f"{spec['samples']} samples"
    else:
        expected = spec.get("corners", corners)
        points = _points(spec)
        held = sorted((value["corner"], value["point"]) for value in found)
        complete = (not samples and len(set(held)) == len(held)
                    and sorted(value["corner"] for value in found) == sorted(expected * points))
        wanted = ", ".join(expected) + f", {points} points each" * (points > 1)
    if not complete:
        raise DatasheetError(f"{spec_folder}: row {spec['name']} needs values at {wanted} in values.csv")


def _figures(row, found, corners, spec_folder):
    figures = {corner: "" for corner in corners}
    samples = [value for value in found if value["sample"] is not None]
    if samples:
        sampled = {value["corner"] for value in samples}
        if len(sampled) != 1 or len(samples) != len(found):
            raise DatasheetError(f"{spec_folder}: a mismatch row takes its samples at one corner alone")
        corner = sampled.pop()
        worst = row["where"].split(" sample ")[-1]
        figures[corner] = f"{row['least']} to {row['greatest']} ({len(samples)} samples, worst at sample {worst})"
        return figures
    if any(value["point"] for value in found):
        for corner in corners:
            here = [value for value in found if value["corner"] == corner]
            if not here:
                continue
            numbers = [value["number"] for value in here]
            figures[corner] = f"{_short(min(numbers))} to {_short(max(numbers))} ({len(here)} points"
            worst = [value for value in here if value["where"] == row["where"]]
            figures[corner] += f", worst at {worst[0]['point']})" if worst else ")"
        return figures
    for value in found:
        if figures[value["corner"]]:
            raise DatasheetError(f"{spec_folder}: two values for row {value['row']} at {value['corner']}")
        figures[value["corner"]] = value["value"]
    return figures


def _source(config, spec, bench, found, spec_folder):
    netlists = {value["netlist"] for value in found}
    if netlists == {"layout"}:
        return "extracted layout"
    if "layout" in netlists:
        raise DatasheetError(f"{spec_folder}: row {spec['name']} mixes extracted and schematic runs")
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]

    drawn = [cell for cell in config["benches"][bench].get("cell", []) if cell in config["drawn"]]
    extracted = {cell: _extracted(spec_folder, bench, found, cell) for cell in drawn}
    if bench == "model":
        cell = spec.get("cell")
        if cell in extracted:
            return (f"model, {CELL_WORDS.get(cell, cell)} ripple simulated on the "
                    + ("extracted layout" if extracted[cell] else "schematic"))
        return MODEL
    words = [CELL_WORDS.get(cell, cell) for cell in drawn if extracted[cell]]
    return "schematic" + "".join(f", {word} extracted" for word in words)


def _extracted(spec_folder, bench, found, cell):
    """Whether every run of the bench simulated the cell's extraction, read from its logs."""
    answers = set()
    for value in found:
        run = os.path.join(spec_folder, bench, re.sub(r"[ =]", "_", value["where"]))
        text = ""
        if os.path.isdir(run):
            for entry in sorted(os.listdir(run)):
                if entry.endswith(".log"):
                    with open(os.path.join(run, entry), errors="replace") as stream:
                        text += stream.read()
        if re.search(rf"^netlist {re.escape(cell)}: extracted layout\b", text, re.M):
            answers.add(True)
        elif re.search(rf"^netlist {re.escape(cell)}: schematic\b", text, re.M):
            answers.add(False)
        else:
            raise DatasheetError(f"{run}: no log line 'netlist {cell}: ...' says which netlist the bench simulated")
    if len(answers) != 1:
        raise DatasheetError(f"{spec_folder}/{bench}: some runs simulated {cell} extracted and some its schematic")
    return answers.pop()


def _run(command, bench, found, corners):
    if not found:
        return f"{command}, bench {bench}: no figure"
    samples = [value for value in found if value["sample"] is not None]
    if samples:
        return f"{command}, bench {bench} at {samples[0]['corner']}, {len(samples)} samples"
    ran = [corner for corner in corners if any(value["corner"] == corner for value in found)]
    points = {value["point"] for value in found if value["point"]}
    return f"{command}, bench {bench} at {', '.join(ran)}" + f", {len(points)} points of each" * bool(points)


def _verdict(folder, command):
    path = os.path.join(folder, "report.json")
    if command.startswith("signoff sim") and not os.path.exists(path):
        return None
    try:
        with open(path) as stream:
            verdict = json.load(stream)["verdict"]
    except FileNotFoundError as exc:
        raise DatasheetError(f"missing {path}") from exc
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: no verdict") from exc
    return f"SIGNOFF {verdict}"


# PENDING ROWS OF ONE BENCH

def read_pending(root):
    path = os.path.join(root, "signoff", "pending")
    items = []
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: an item needs its reason: {line}")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(pending, name, row):
    """The reason of the first pending item whose key (NAME:spec or NAME:spec:ROW) covers the row."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2] if len(parts) == 3 else "*"):
            return reason
    return None


def judge_sim(read, pending):
    """Sorts the rows of a `signoff sim` run by the status signoff gave each.

    The table says met, missed or not measured. A bench that crashed or timed out leaves every
    row not measured, as if its figures had never been printed, so a failed bench is caught by
    its built rows and by the rule that some row must have a figure.
    """
    result = dict(met=[], pending=[], notes=[], failed=[])
    if not any(found for _, _, found in read["rows"]):
        result["failed"].append(dict(name="", figure=True, text=(
            "no row of the bench has a figure, so the bench itself failed or printed nothing "
            "(signoff's lines above say which)")))
    for row, spec, found in read["rows"]:
        name, status = spec["name"], row["status"]
        reason = pending_reason(pending, read["name"], name)
        figure = f"{row['worst']} {row['unit']}".rstrip() + f" at {row['where']} ({row['limit']})" if found else ""
        held = spec.get("corners")
        if reason is not None:
            result["pending"].append(dict(name=name, status=status, reason=reason))
        elif status.startswith("met"):
            result["met"].append(dict(name=name, status=status))
        elif status.endswith("(stretch)"):
            result["notes"].append(dict(name=name, text=f"{name}: {status}" + f", {figure}" * bool(figure)
                                        + " (a stretch row gates nothing)"))
        elif found and held and not {value["corner"] for value in found} & set(held):
            result["notes"].append(dict(name=name, text=f"{name}: {status}, {figure}, a row held at "
                                        f"{', '.join(held)} alone"))
        elif status.startswith("missed"):
            result["failed"].append(dict(name=name, figure=False, text=f"{name}: {status}, {figure}"))
        elif status.startswith("not measured"):
            result["failed"].append(dict(name=name, figure=True, text=(
                f"{name}: {status}, and signoff/pending does not list it")))
        else:
            result["failed"].append(dict(name=name, figure=False, text=f"{name}: unknown status {status!r}"))
    return result


# TEMPLATE CHECKS AGAINST THE RTL AND THE NETLIST

def spice_ports(path, subckt):
    text = _read_text(path)
    found = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {subckt}")
    words = found.group(1).replace("\n+", " ").split()
    return {word: None for word in words if "=" not in word}


def sv_ports(path, module):
    text = re.sub(r"//[^\n]*", "", _read_text(path))
    found = re.search(rf"\bmodule\s+{re.escape(module)}\b[^(]*\((.*?)\);", text, re.S)
    if not found:
        raise DatasheetError(f"{path}: no module {module}")
    ports = {}
    for declaration in found.group(1).split(","):
        parts = re.fullmatch(r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*",
                             declaration)
        if not parts:
            raise DatasheetError(f"{path}: unread port declaration {declaration.strip()!r}")
        width = abs(int(parts.group(2)) - int(parts.group(3))) + 1 if parts.group(2) else 1
        ports[parts.group(4)] = ({"input": "in", "output": "out", "inout": "inout"}[parts.group(1)], width)
    return ports


def spi_registers(path):
    text = _read_text(path)
    addresses = {int(value): name for name, value in
                 re.findall(r"localparam\s+logic\s*\[\d+:\d+\]\s*ADDR_(\w+)\s*=\s*\d+'d(\d+)\s*;", text)}
    if not addresses:
        raise DatasheetError(f"{path}: no ADDR_ parameters")
    writes = text.split("always_ff @(posedge clk")[-1]
    written = set(re.findall(r"\bADDR_(\w+)\s*:", writes))
    return {address: (name, "rw" if name in written else "r") for address, name in addresses.items()}


def _read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except FileNotFoundError as exc:
        raise DatasheetError(f"missing {path}") from exc


def _table_after(lines, index, what):
    table = []
    for line in lines[index + 1:]:
        if not line.startswith("|"):
            break
        table.append(line)
    rows = [_cells(line) for line in table[2:]]
    if len(table) < 3 or set(table[1]) != {"|", "-"} or None in rows:
        raise DatasheetError(f"template: {what} needs a table right below it")
    return rows


def check_ports(rows, ports, path, spice):
    listed = {}
    for cells in rows:
        for item in cells[0].split(","):
            found = re.fullmatch(r"`(\w+)(?:\[(\d+):(\d+)\])?`", item.strip())
            if not found:
                raise DatasheetError(f"template: unread pin {item.strip()!r}")
            name, high, low = found.group(1), found.group(2), found.group(3)
            width = abs(int(high) - int(low)) + 1 if high else 1
            if spice:
                step = -1 if high and int(high) >= int(low) else 1
                names = [f"{name}{bit}" for bit in range(int(high), int(low) + step, step)] if high else [name]
                listed.update({one: None for one in names})
            else:
                listed[name] = (cells[1], width)
    if listed != ports:
        missing = sorted(set(ports) - set(listed))
        extra = sorted(set(listed) - set(ports))
        wrong = sorted(name for name in set(listed) & set(ports) if listed[name] != ports[name])
        raise DatasheetError(f"template: pin table disagrees with {path}: not in the table {missing}, "
                             f"not in the design {extra}, other direction or width {wrong}")


def check_registers(rows, registers, path):
    listed = {}
    for cells in rows:
        if not cells[0].isdigit():
            raise DatasheetError(f"template: unread register address {cells[0]!r}")
        listed[int(cells[0])] = (cells[1], cells[2])
    if listed != registers:
        raise DatasheetError(f"template: register table disagrees with {path}: {sorted(listed.items())} "
                             f"against {sorted(registers.items())}")


# SECTIONS

def corners_section(runs):
    corners = {}
    for run in runs:
        for corner in run["config"]["corner"]:
            if corners.setdefault(corner["name"], corner) != corner:
                raise DatasheetError(f"corner {corner['name']} differs between the configurations")
    lines = ["| corner | process | vdd (V) | temperature (°C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners.values():
        passives = "typical" if "res" not in corner and "cap" not in corner else \
            f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return "\n".join(lines)


def performance_section(runs, commit):
    corners = list(dict.fromkeys(corner for run in runs for corner in run["corners"]))
    parts = []
    for run in runs:
        lines = [f"### {run['name']}", "",
                 f"Generated on commit {commit} from `{run['command']}` in {run['shown']}"
                 + (f", whose verdict line was {run['verdict']}." if run["verdict"] else ", which gives no verdict."),
                 "",
                 "| row | limit | unit | " + " | ".join(corners) + " | status | source | run |",
                 "|---" * (len(corners) + 6) + "|"]
        for row in run["rows"]:
            cells = [f"`{row['name']}`", row["limit"], row["unit"],
                     *[row["figures"].get(corner, "") for corner in corners],
                     row["status"], row["source"], row["run"]]
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
        described = [row for row in run["rows"] if row["label"] != row["name"]]
        if described:
            lines += ["", "What each row measures:", ""] + [f"- `{row['name']}`: {row['label']}" for row in described]
        parts.append("\n".join(lines))
    return "\n\n".join(parts)


def pending_section(root):
    lines = [f"- `{key}`: {reason}" for key, reason in read_pending(root)]
    return "\n".join(lines) if lines else "Nothing is listed."


def plots_section(root, output):
    images = os.path.join(root, "doc", "img")
    lines = []
    for name, caption in PLOTS:
        path = os.path.join(images, name)
        if os.path.exists(path):
            lines.append(f"![{caption}]({os.path.relpath(path, os.path.dirname(os.path.abspath(output)))})")
        else:
            lines.append(f"The plot of {caption} (doc/img/{name}) is not made yet.")
    return "\n\n".join(lines)


def git_commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"cannot read the commit of {root}: {exc}") from exc
    return head + " with local changes" * bool(changes)


# WHOLE DOCUMENT

def generate(folders, output, root=ROOT, template=None, commit=None):
    template = template or os.path.join(root, TEMPLATE)
    runs = [read_run(folder, root) for folder in folders]
    for run in runs:
        run["shown"] = _shown(run["folder"], root)
    commit = commit or git_commit(root)
    fills = {
        "corners": lambda: corners_section(runs),
        "performance": lambda: performance_section(runs, commit),
        "pending": lambda: pending_section(root),
        "plots": lambda: plots_section(root, output),
    }

    lines = _read_text(template).splitlines()
    text = []
    for index, line in enumerate(lines):
        directive = re.fullmatch(r"\{\{(.*)\}\}", line.strip())
        words = directive.group(1).split() if directive else []
        if words:
            if words[0] == "check" and words[1:2] == ["ports"] and len(words) == 4:
                path = os.path.join(root, words[3])
                spice = not path.endswith((".sv", ".v"))
                ports = spice_ports(path, words[2]) if spice else sv_ports(path, words[2])
                check_ports(_table_after(lines, index, line), ports, words[3], spice)
                continue
            if words[0] == "check" and words[1:2] == ["registers"] and len(words) == 3:
                check_registers(_table_after(lines, index, line), spi_registers(os.path.join(root, words[2])), words[2])
                continue
            if len(words) == 1 and words[0] in fills:
                text.append(fills[words[0]]())
                continue
        if "{{" in line or "}}" in line:
            raise DatasheetError(f"{template}: unknown directive {line.strip()!r}")
        text.append(line)

    sources = " and ".join(_shown(folder, root) for folder in folders)
    first = f"<!-- generated by tools/datasheet.py from {sources}, with {_shown(template, root)}; do not edit -->"
    with open(output, "w") as stream:
        stream.write(first + "\n" + "\n".join(text).rstrip("\n") + "\n")


def _shown(path, root):
    relative = os.path.relpath(os.path.abspath(path), root)
    return path if relative.startswith("..") else relative


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off runs.")
    parser.add_argument("folders", nargs="*", help="sign-off build folders (default: both configurations)")
    parser.add_argument("--output", default=None, help=f"default {OUTPUT}")
    parser.add_argument("--root", default=ROOT, help="project root with signoff/, rtl/, ip/ and doc/")
    parser.add_argument("--template", default=None, help=f"default {TEMPLATE}")
    args = parser.parse_args(argv)
    folders = args.folders or [os.path.join(args.root, folder) for folder in FOLDERS]
    output = args.output or os.path.join(args.root, OUTPUT)
    try:
        generate(folders, output, args.root, args.template)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
