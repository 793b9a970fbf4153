# ------------------------------------------------------------
# datasheet.py   writes doc/datasheet.md from a sign-off run
# ------------------------------------------------------------
# usage: python3 doc/datasheet.py --run build/signoff --commit abc1234 --date 2026-12-25
#
# The run folder holds one folder a configuration, as `signoff run
# signoff/NAME.toml` leaves it in build/signoff/NAME: efuse (the read path on
# the extracted macro), core, macro, colsel16 and por (the drawn cells). The
# hard macro's outline and pins are read from its LEF, which macro.toml names.

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib


class Unusable(Exception):
    """A run, configuration, abstract or dump that the datasheet cannot be made from."""


# ------------------------------------------------------------
# views
# ------------------------------------------------------------
# What each row simulated. Signoff's own table gives a row's state, not its
# view, and its values.csv marks every figure of a models configuration
# "configured", whichever netlist its bench ran. Every bench on the rig runs
# the extracted macro (core, column select, power-on reset and the routes
# between them as drawn); the preamplifier's benches include block
# schematics themselves.
MACRO_VIEW = "extracted macro"
VIEWS = [
    ("core_read",        "extracted core alone"),
    ("macro_read",       "extracted macro alone"),
    ("ron_max",          "extracted column select alone"),
    ("ioff_max",         "extracted column select alone"),
    ("por_*",            "extracted power-on reset alone"),
    ("powerup_read",     f"{MACRO_VIEW}, RTL sequencer in Icarus"),
    ("powerup_*",        f"{MACRO_VIEW}, the sequencer's pins at their reset levels"),
    ("read_*",           f"{MACRO_VIEW}, RTL sequencer in Icarus"),
    ("fuse_current_peak", f"{MACRO_VIEW}, RTL sequencer in Icarus"),
    ("noiref",           f"{MACRO_VIEW}, RTL sequencer in Icarus"),
    ("preamp_*",         "preamplifier schematic"),
    ("noise_estimate",   "preamplifier schematic, .noise"),
    ("rbb_benefit",      "block schematics"),
    ("model_*",          f"model against {MACRO_VIEW}"),
    ("logic_*",          "logic, Icarus"),
    ("flow_*",           "logic, gate level"),
    ("supply_current",   f"{MACRO_VIEW} and pin drivers; the routed sequencer on the kit's transistors "
                         "in its own run of the same read"),
    ("sequencer_gates",  "routed sequencer on the kit's transistors"),
    ("*",                MACRO_VIEW),
]

# margin modes from the flip rows
MODES = [
    ("01", "flip_1k", 1000, "1k"),
    ("00", "flip_2k", 2000, "2k"),
    ("10", "flip_5k", 5000, "5k"),
]

# settle, two check reads, 16 fuses, 16 shifts
ROW_CYCLES = 16 + 2 * 4 + 16 * 4 + 16

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# what the netlist column of signoff's values.csv says
NETLIST_WORDS = [
    ("configured", "is what a configuration of kind models writes for every figure, whichever netlist its "
                   "bench ran"),
    ("schematic",  "marks a figure whose bench holds a listed cell with no layout, a row that signoff's table "
                   "calls \"on the schematic\""),
    ("layout",     "marks a figure simulated on the extraction of the configuration's drawn cell"),
]

# configurations read by default, and the parts each plays
CONFIGS = ["signoff/efuse.toml", "signoff/core.toml", "signoff/macro.toml",
           "signoff/colsel16.toml", "signoff/por.toml"]
LAYOUT_CONFIGS = ["core", "macro", "colsel16", "por"]

# sections, named where another section points to them
SECTION = {"description": 1, "timing": 2, "power": 3, "procedure": 4, "results": 5,
           "layout": 6, "integration": 7, "plots": 8}

# a pin is on an edge of the outline when a shape of it comes this close (um)
EDGE_UM = 0.5

# ------------------------------------------------------------
# operating ranges of IREF and the clock
# ------------------------------------------------------------
# Not from a sign-off run: separate runs of some benches at each end
# (notes/operating-ranges.md, which lists what was run and what was not).
# Their figures are typed in here as given, with the rows nearest their
# limits and the commit and date of the runs; None where a range is not
# known, and the datasheet then says that it is not yet measured.
#   (quantity, low end, high end, unit, rows that bound it, commit, date)
RANGES = [
    ("IREF",            9.0, 10.5, "uA",
     "each end the farthest point run; nearest their limits: fuse_current_peak at ff_hot (18.62 of 20 uA "
     "at 10.5 uA), flip_1k at ff_hot (-11.28 of -20 % at 9.0 uA); row, flip, offset, latency, disturb and "
     "noiref benches, the macro before its MIM on BL (notes/operating-ranges.md)", "959fb33", "2026-12-26"),
    ("CLK frequency",   45, 60, "MHz",
     "each end the farthest point run; nearest their limits: latch_time at ss_cold (37.80 of 40 ns at "
     "45 MHz), flip_1k at ff_hot (-10.75 of -20 % at 60 MHz); the same benches (notes/operating-ranges.md)",
     "959fb33", "2026-12-26"),
]


def view_of(row):
    return next(view for pattern, view in VIEWS if fnmatch.fnmatchcase(row, pattern))


# ------------------------------------------------------------
# numbers
# ------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Unusable(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise Unusable(f"{where}: {text!r} is not finite")
    return value


def fmt(value):
    if value == int(value) and abs(value) < 1e6 or abs(value) >= 1000:
        return str(round(value))
    return f"{value:.4g}"


def with_unit(value, unit):
    return f"{fmt(value)} {unit}".strip()


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0)


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == -high:
        return f"+-{with_unit(high, unit)}"
    if low is not None and high is not None:
        return f"{fmt(low)} to {with_unit(high, unit)}"
    words = []
    if low is not None:
        words.append(f"at least {with_unit(low, unit)}")
    if high is not None:
        words.append(f"at most {with_unit(high, unit)}")
    return ", ".join(words) or "none"


# ------------------------------------------------------------
# configuration, pending list
# ------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    except tomllib.TOMLDecodeError as error:
        raise Unusable(f"{path} cannot be read: {error}")


def read_config(project, path):
    top = read_toml(os.path.join(project, path))
    includes = top.get("include", [])
    parts = [read_toml(os.path.join(project, included))
             for included in ([includes] if isinstance(includes, str) else includes)] + [top]
    name = top.get("name", os.path.splitext(os.path.basename(path))[0])
    rows = [row for part in parts for row in part.get("spec", [])]
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not rows or not corners:
        raise Unusable(f"{path} has no [[spec]] row or no [[corner]]")
    library = {key: value for part in parts for key, value in part.get("library", {}).items()}
    return {"name": name, "path": path, "rows": rows, "corners": corners, "library": library}


def read_pending(path):
    found = []
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise Unusable(f"{path}: the row {key!r} gives no reason")
        found.append((key, reason.strip()))
    return found


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(config, parts[0]) and parts[1] == "spec" \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
        if key == row:
            return reason
    return ""


# ------------------------------------------------------------
# run folder
# ------------------------------------------------------------
def read_values(path, known):
    """{row: [(value, corner)]} and the netlist words that signoff wrote beside them."""
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    with stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise Unusable(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values, words = {}, set()
    for line, cells in enumerate(table[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise Unusable(f"{path}:{line} has {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value = cells[0], cells[1], cells[2]
        if row not in known:
            raise Unusable(f"{path}:{line} names the row {row!r}, which no configuration holds")
        corner = where.split(",")[0].strip()
        if not corner:
            raise Unusable(f"{path}:{line} gives no corner")
        values.setdefault(row, []).append((number(value, f"{path}:{line}"), corner))
        words.add(cells[4])
    return values, words


def read_report(path, name):
    try:
        with open(path) as stream:
            report = json.load(stream)
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    except json.JSONDecodeError as error:
        raise Unusable(f"{path} cannot be read: {error}")
    if not isinstance(report, dict) or report.get("name") != name or "verdict" not in report \
            or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise Unusable(f"{path} is not the report of a signoff run of {name}")
    return report


def items(report, check):
    found = report["checks"].get(check, {}).get("items", [])
    if not isinstance(found, list) or not all(isinstance(item, dict) and "name" in item and "status" in item
                                              for item in found):
        raise Unusable(f"the report of {report['name']} has garbled {check} items")
    return {item["name"]: item for item in found}


def judge(config, run, pending):
    """Each row of a configuration with its figures, state and view."""
    name = config["name"]
    folder = os.path.join(run, name)
    if not os.path.isdir(folder):
        raise Unusable(f"the run holds no folder {name}: run `signoff run {config['path']}` into it")
    known = {row["name"] for row in config["rows"]}
    values, words = read_values(os.path.join(folder, "spec", "values.csv"), known)
    report = read_report(os.path.join(folder, "report.json"), name)
    report["netlist_words"] = words
    spec_items = items(report, "spec")
    results = []
    for row in config["rows"]:
        item = spec_items.get(row["name"], {})
        reason = item.get("pending") or pending_reason(pending, name, row["name"])
        found = values.get(row["name"], [])
        result = {"row": row, "config": name, "values": found, "reason": reason,
                  "view": view_of(row["name"]), "stretch": row.get("stretch", False)}
        if not found:
            if not reason:
                raise Unusable(f"the row {row['name']} has no figure in {folder}/spec/values.csv and is not pending")
            result["state"] = "not run, pending"
            results.append(result)
            continue
        result["worst"] = worst(row, found)
        within = margin(row, result["worst"][0]) >= 0
        if not result["stretch"]:
            if not item:
                raise Unusable(f"the row {row['name']} has figures but no item in {folder}/report.json")
            if (item["status"] == "pass") != within:
                raise Unusable(f"{folder}/report.json calls {row['name']} {item['status']}, its figures say otherwise")
        if row["name"] == "noise_estimate":
            result["state"] = "printed, estimate"
        elif result["stretch"]:
            result["state"] = "met, stretch" if within else "missed, stretch, gates nothing"
        elif within:
            result["state"] = "met"
        else:
            result["state"] = "missed, pending" if reason else "missed"
        results.append(result)
    return report, results


def by_corner(row, values):
    corners = {}
    for value, corner in values:
        corners.setdefault(corner, []).append(value)
    return {corner: worst(row, [(value, corner) for value in numbers])[0] for corner, numbers in corners.items()}


def printed_once(log, quantity):
    """The one value that a bench's log prints for a quantity ("name = number")."""
    try:
        text = open(log, errors="replace").read()
    except FileNotFoundError:
        raise Unusable(f"{log} is missing")
    found = re.findall(rf"^\s*{quantity}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Unusable(f"{log} prints {quantity} {len(found)} times, not once")
    return number(found[0], log)


# ------------------------------------------------------------
# flip samples
# ------------------------------------------------------------
def flip_samples(folder, corners):
    """Per corner and tap: the flip errors in % and flip resistances in ohm of every sample."""
    samples = {}
    for corner in corners:
        runs = sorted((entry for entry in os.listdir(folder) if re.fullmatch(rf"{corner}_sample_\d+", entry)),
                      key=lambda entry: int(entry.rpartition("_")[2])) if os.path.isdir(folder) else []
        if len(runs) < 2:
            raise Unusable(f"{folder} holds fewer than two mismatch samples at {corner}")
        for entry in runs:
            log = os.path.join(folder, entry, "run.log")
            for _, _, _, tap in MODES:
                error = printed_once(log, f"err_{tap}_pct")
                tap_ohm = printed_once(log, f"rtap_{tap}_ohm")
                entry_list = samples.setdefault((corner, tap), {"error_pct": [], "flip_ohm": []})
                entry_list["error_pct"].append(error)
                entry_list["flip_ohm"].append(tap_ohm * (1 + error / 100))
    return samples


def three_sigma(numbers):
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    return mean - 3 * sigma, mean + 3 * sigma


def margins(results, samples):
    """Per mode: the tap, its worst 3-sigma figures and the flip resistance range in ohm."""
    rows = {result["row"]["name"]: result for result in results}
    found = []
    for mode, name, tap_ohm, tap in MODES:
        result = rows.get(name)
        if not result or not result["values"]:
            raise Unusable(f"the flip row {name} has no figure")
        figures = [value for value, _ in result["values"]]
        for corner in {corner for _, corner in result["values"]}:
            expected = sorted(value for value, where in result["values"] if where == corner)
            if (corner, tap) not in samples:
                raise Unusable(f"no flip samples of the {tap} tap at {corner}")
            computed = sorted(three_sigma(samples[(corner, tap)]["error_pct"]))
            if len(expected) != 2 or any(abs(a - b) > 1e-6 for a, b in zip(expected, computed)):
                raise Unusable(f"the flip samples at {corner} do not give {name}'s figures in values.csv")
        ohms = [bound for (corner, which), entry in samples.items() if which == tap
                for bound in three_sigma(entry["flip_ohm"])]
        found.append({"mode": mode, "row": name, "tap": tap, "tap_ohm": tap_ohm,
                      "low_pct": min(figures), "high_pct": max(figures),
                      "low_ohm": min(ohms), "high_ohm": max(ohms), "result": result})
    return found


# ------------------------------------------------------------
# hard macro: LEF abstract
# ------------------------------------------------------------
def read_lef(path, macro):
    """The macro's outline and pins from a LEF: {"size": (w, h), "class", "pins": [...]}.

    Each pin holds its name, direction and use (None where the LEF gives
    none) and its rectangles as (layer, x1, y1, x2, y2), in the macro's own
    um with the outline from (0, 0) to its SIZE, as LEF places them.
    """
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    tokens = re.findall(r";|[^\s;]+", re.sub(r"#[^\n]*", "", text))
    position = 0

    def fail(words):
        raise Unusable(f"{path}: {words}")

    def take():
        nonlocal position
        if position >= len(tokens):
            fail(f"ends inside the macro {macro}")
        position += 1
        return tokens[position - 1]

    def statement(first):
        """The words of a statement up to its ';'."""
        words = [first]
        while True:
            word = take()
            if word == ";":
                return words
            if word in ("END", "PIN", "PORT", "MACRO", "OBS"):
                fail(f"the statement {' '.join(words)} has no ';'")
            words.append(word)

    def coordinates(words, count, where):
        if len(words) != count:
            fail(f"{where}: {' '.join(words)} does not give {count} numbers")
        return [number(word, f"{path}: {where}") for word in words]

    while position < len(tokens) and not (tokens[position] == "MACRO" and tokens[position + 1:position + 2] == [macro]):
        position += 1
    if position >= len(tokens):
        fail(f"holds no MACRO {macro}")
    position += 2
    found = {"size": None, "class": None, "pins": []}
    while True:
        word = take()
        if word == "END":
            if take() != macro:
                fail(f"the macro {macro} ends with a wrong END")
            break
        if word == "SIZE":
            words = statement(word)
            if len(words) != 4 or words[2] != "BY":
                fail(f"cannot read {' '.join(words)}")
            found["size"] = tuple(coordinates([words[1], words[3]], 2, "SIZE"))
        elif word == "CLASS":
            found["class"] = " ".join(statement(word)[1:])
        elif word == "OBS":
            while take() != "END":
                pass
        elif word == "PIN":
            name = take()
            pin = {"name": name, "direction": None, "use": None, "rects": []}
            while True:
                word = take()
                if word == "END":
                    if take() != name:
                        fail(f"the pin {name} ends with a wrong END")
                    break
                if word in ("PIN", "MACRO", "OBS"):
                    fail(f"the pin {name} has no END")
                if word == "PORT":
                    layer = None
                    while True:
                        word = take()
                        if word == "END":
                            break
                        if word in ("PIN", "PORT", "MACRO", "OBS"):
                            fail(f"a PORT of the pin {name} has no END")
                        words = statement(word)
                        if word == "LAYER":
                            if len(words) < 2:
                                fail(f"a LAYER of the pin {name} names no layer")
                            layer = words[1]
                        elif word == "RECT":
                            if layer is None:
                                fail(f"the pin {name} has a RECT before any LAYER")
                            corners = words[3:] if words[1:2] == ["MASK"] else words[1:]
                            x1, y1, x2, y2 = coordinates(corners, 4, f"RECT of the pin {name}")
                            pin["rects"].append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
                    continue
                words = statement(word)
                if word == "DIRECTION" and len(words) == 2:
                    pin["direction"] = words[1].lower()
                elif word == "USE" and len(words) == 2:
                    pin["use"] = words[1].lower()
                elif word in ("DIRECTION", "USE"):
                    fail(f"cannot read {' '.join(words)} of the pin {name}")
            if not pin["rects"]:
                fail(f"the pin {name} has no RECT")
            found["pins"].append(pin)
        else:
            statement(word)
    if found["size"] is None:
        fail(f"the macro {macro} has no SIZE")
    if not found["pins"]:
        fail(f"the macro {macro} has no PIN")
    width, height = found["size"]
    for pin in found["pins"]:
        for _, x1, y1, x2, y2 in pin["rects"]:
            if x1 < -EDGE_UM or y1 < -EDGE_UM or x2 > width + EDGE_UM or y2 > height + EDGE_UM:
                fail(f"the pin {pin['name']} reaches outside the SIZE {coord(width)} by {coord(height)}")
    return found


def coord(value):
    """A LEF coordinate in um, to its last written digit."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def pin_edge(pin, size):
    """The outline's side that the pin reaches: left, right, bottom, top, or inside."""
    width, height = size
    gaps = {}
    for _, x1, y1, x2, y2 in pin["rects"]:
        for side, gap in (("left", x1), ("right", width - x2), ("bottom", y1), ("top", height - y2)):
            gaps[side] = min(gap, gaps.get(side, gap))
    sides = [side for side in ("left", "right", "bottom", "top") if gaps[side] <= EDGE_UM]
    return " and ".join(sides) or "inside"


def pin_span(pin, edge):
    """Where along its edge the pin lies, in um from the outline's lower-left corner."""
    axis = (2, 4) if edge in ("left", "right") else (1, 3)
    low = min(rect[axis[0]] for rect in pin["rects"])
    high = max(rect[axis[1]] for rect in pin["rects"])
    return low, high


def pin_lines(lef):
    """Table lines of the macro's pins, edge by edge along each; a bus of pins alike (F0 to F15) takes one line."""
    order = ["left", "bottom", "right", "top"]
    placed = []
    for pin in lef["pins"]:
        edge = pin_edge(pin, lef["size"])
        span = pin_span(pin, edge) if edge in order else None
        placed.append((order.index(edge) if edge in order else len(order), span[0] if span else 0, pin, edge, span))
    lines = []
    for _, _, pin, edge, span in sorted(placed, key=lambda entry: entry[:2]):
        direction = pin["direction"] or (pin["use"] if pin["use"] in ("power", "ground") else "not given")
        layers = " and ".join(dict.fromkeys(rect[0] for rect in pin["rects"]))
        bus = re.fullmatch(r"(\D+)(\d+)", pin["name"])
        last = lines[-1] if lines else None
        # a bus counts from 0: F0 to F15, S0 to S15
        if bus and last and last["prefix"] == bus.group(1) and last["index"] + 1 == int(bus.group(2)) \
                and (last["direction"], last["layers"], last["edge"]) == (direction, layers, edge):
            last["last"], last["index"] = pin["name"], int(bus.group(2))
            if span:
                last["span"] = (min(last["span"][0], span[0]), max(last["span"][1], span[1]))
            continue
        starts = bool(bus) and int(bus.group(2)) == 0
        lines.append({"first": pin["name"], "last": pin["name"], "prefix": bus.group(1) if starts else None,
                      "index": 0 if starts else None, "direction": direction,
                      "layers": layers, "edge": edge, "span": span})
    return [[line["first"] if line["first"] == line["last"] else f"{line['first']} to {line['last']}",
             line["direction"], line["layers"], line["edge"],
             f"{coord(line['span'][0])} to {coord(line['span'][1])}" if line["span"] else ""]
            for line in lines]


def read_macro(args, configs):
    """The hard macro of the macro configuration: its cell, views and LEF."""
    config = next((config for config in configs if config["name"] == args.macro_config), None)
    if config is None:
        raise Unusable(f"no configuration is named {args.macro_config}")
    library = config["library"]
    cells, lefs = library.get("cells", []), library.get("lef", [])
    if len(cells) != 1 or not lefs:
        raise Unusable(f"{config['path']} names no one macro cell with its LEF in [library]")
    cell = cells[0]
    lef_path = (lefs if isinstance(lefs, str) else lefs[0]).replace("{cell}", cell)
    schematic = library.get("schematic", [])
    return {"cell": cell, "config": config, "lef_path": lef_path,
            "layout": library.get("layout", "").replace("{cell}", cell),
            "schematic": [path.replace("{cell}", cell) for path in
                          ([schematic] if isinstance(schematic, str) else schematic)],
            "lef": read_lef(os.path.join(args.project, lef_path), cell)}


# ------------------------------------------------------------
# power-on behaviour
# ------------------------------------------------------------
# (row, configuration part, quantity, condition)
POWER_ROWS = [
    ("por_release",     "por",  "PORN's release level",
     "VDD from 0 to the corner's supply in 1 ms, power-on reset alone"),
    ("powerup_release", "read", "PORN's release level",
     "the same ramp, every node from 0 V, in the macro"),
    ("por_fall",        "por",  "PORN's fall level",
     "VDD from the corner's supply down to 0.5 V in 1 ms, power-on reset alone"),
    ("por_iq",          "por",  "quiescent current",
     "PORN high, VDD settled at the corner's supply"),
    ("por_startup",     "por",  "start-up cases failed, of four",
     "1 us ramp, 1 ms ramp, start from the zero-current state, return from a dip to 0.5 V"),
    ("powerup_startup", "read", "power-ups failed, of two",
     "1 ms ramp from 0 V; off for 10 us, then a 1 us ramp; in the macro"),
    ("powerup_read",    "read", "errors of the first row read after each power-up",
     "EN high from the start, RTL sequencer in Icarus, in the macro"),
]

# the por bench's figures that no row holds, from its logs
FAST_FIGURES = [
    ("fast_delay_us",  "PORN's release after the ramp's end", "us"),
    ("release_fast_v", "VDD at PORN's release", "V"),
]


def power_on(args, configs, judged):
    """The power-on rows with their figures by corner, and the fast ramp's figures from the por bench's logs."""
    names = {"por": args.por_config, "read": args.read_config}
    for name in names.values():
        if name not in judged:
            raise Unusable(f"no configuration is named {name}")
    results = {}
    for row, part, _, _ in POWER_ROWS:
        found = [result for result in judged[names[part]][1] if result["row"]["name"] == row]
        if not found:
            raise Unusable(f"the configuration {names[part]} has no row {row}")
        results[row] = found[0]
    release = results["por_release"]
    bench = release["row"]["figure"].partition(".")[0]
    fast = {}
    for corner in dict.fromkeys(corner for _, corner in release["values"]):
        log = os.path.join(args.run, names["por"], "spec", bench, corner, "run.log")
        fast[corner] = {quantity: printed_once(log, quantity) for quantity, _, _ in FAST_FIGURES}
    return {"results": results, "fast": fast, "bench": bench, "config": names["por"]}


# ------------------------------------------------------------
# sequencer dump
# ------------------------------------------------------------
def read_vcd(path):
    """{signal: [(time_ns, value)]}, value an int or None for x and z."""
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    scale = re.search(r"\$timescale\s+(\d+)\s*(ps|ns|us)\s+\$end", text)
    if not scale:
        raise Unusable(f"{path} has no timescale")
    step = int(scale.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[scale.group(2)]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\w+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        codes[code] = name
    body = text.partition("$enddefinitions")[2]
    if not codes or not body:
        raise Unusable(f"{path} declares no signal")
    waves = {name: [] for name in codes.values()}
    time = None
    tokens = iter(body.split("$end", 1)[-1].split())
    for token in tokens:
        if token.startswith("#"):
            time = number(token[1:], path) * step
            continue
        if token == "$comment":
            for token in tokens:
                if token == "$end":
                    break
            continue
        if token.startswith("$"):
            continue
        if token[0] in "bB":
            bits, code = token[1:], next(tokens, "")
        else:
            bits, code = token[0], token[1:]
        if time is None or code not in codes or not re.fullmatch(r"[01xXzZ]+", bits):
            raise Unusable(f"{path}: cannot read the change {token!r}")
        value = None if re.search(r"[xXzZ]", bits) else int(bits, 2)
        waves[codes[code]].append((time, value))
    return waves


def edges(wave, rising=True):
    found = []
    for (_, before), (time, after) in zip(wave, wave[1:]):
        if before is not None and after is not None and bool(after) != bool(before) and bool(after) == rising:
            found.append(time)
    return found


def level(wave, time):
    value = None
    for moment, changed in wave:
        if moment > time:
            break
        value = changed
    return value


def row_timing(waves):
    """Clock period, edges of fuse 0's read and the row's read time, from one row read."""
    for name in ("clk", "en", "s", "dis", "disr", "lclk", "dout", "done", "pattern"):
        if not waves.get(name):
            raise Unusable(f"the dump has no signal {name}")
    clock = edges(waves["clk"])
    enable, done = edges(waves["en"]), edges(waves["done"])
    if len(clock) < 3 or not enable or not done:
        raise Unusable("the dump holds no clock, no EN rise or no DONE rise")
    period = clock[1] - clock[0]
    start, finish = min(time for time in clock if time > enable[0]), done[0]
    done_falls = edges(waves["done"], False)
    enable_falls = [time for time in edges(waves["en"], False) if time > finish]
    if done_falls and (not enable_falls or done_falls[0] < enable_falls[0]):
        raise Unusable("DONE falls while EN is still high")
    cycles = (finish - start) / period
    if abs(cycles - round(cycles)) > 1e-6:
        raise Unusable(f"DONE rises {cycles:g} clock periods after the first clock edge with EN high")
    select = [time for time, value in waves["s"] if value == 1]
    if not select:
        raise Unusable("the dump never selects fuse 0")
    zero = select[0]

    def after(wave, rising):
        later = [time for time in edges(wave, rising) if time > zero]
        if not later:
            raise Unusable("the dump ends inside fuse 0's read")
        return later[0] - zero

    next_select = [time for time, value in waves["s"] if value == 2]
    fuse = {
        "dis_fall":  after(waves["dis"], False),
        "disr_fall": after(waves["disr"], False),
        "lclk_rise": after(waves["lclk"], True),
        "dis_rise":  after(waves["dis"], True),
        "sel_fall":  next(time for time, value in waves["s"] if time > zero and value == 0) - zero,
        "lclk_fall": after(waves["lclk"], False),
        "read":      (next_select[0] - zero) if next_select else None,
    }
    if fuse["read"] is None:
        raise Unusable("the dump never selects fuse 1")
    first_latch = [time for time in edges(waves["lclk"]) if time > start][0]

    # DOUT holds fuse k for the k-th clock period of the last 16 before DONE
    pattern = level(waves["pattern"], finish)
    shift_clocks = [time for time in clock if time <= finish][-17:]
    if len(shift_clocks) != 17 or pattern is None:
        raise Unusable("the dump holds no 16 shift cycles before DONE")
    read_back = sum((level(waves["dout"], time + period / 2) or 0) << bit
                    for bit, time in enumerate(shift_clocks[:16]))
    return {"period": period, "start": start, "done": finish, "fuse": fuse,
            "first_latch": first_latch - start, "shift_start": shift_clocks[0] - start,
            "read_time": finish - start, "cycles": round(cycles),
            "pattern": pattern, "read_back": read_back}


def dump_row(project, vcd):
    os.makedirs(os.path.dirname(vcd), exist_ok=True)
    binary = os.path.splitext(vcd)[0] + ".vvp"
    for command in (["iverilog", "-g2012", "-Wall", "-s", "row_dump", "-o", binary,
                     os.path.join(os.path.dirname(os.path.abspath(__file__)), "row_dump.sv"), os.path.join(project, "rtl", "efuse_seq.sv")],
                    ["vvp", "-N", binary, f"+vcd={vcd}"]):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise Unusable(f"{command[0]} failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")


# ------------------------------------------------------------
# document
# ------------------------------------------------------------
DIAGRAM = """\
 efuse_analog, the hard macro (layout/efuse_macro.py places the three drawn blocks and joins them)
 IREF 10 uA --> efuse_core (drawn) ------------------------------------------------+
                mirror --- IOF 15 uA -------------------> BL ---------+             |
                       --- IOR 15 uA --> FORCE --> dummy switch --> tap 1k/2k/5k (rppd)
                                         FORCE <-- DISR discharge        |
                                                   sense gate --> SENSE  |
                preamp (pair in own well NWIN = VNW), INP = BLS, INN = SENSE
                amp2 (PMOS pair, rppd loads), takes the latch's kick
                latch (StrongARM, NOR SR) --> Q --------------------------+--> efuse_seq
 colsel16 (drawn): BL --> 16 NMOS switches --> F0..F15 (fuses to VSS); DIS --> VSS
                   BL --> always-on gate --> BLS (Kelvin sense at the common drain)
 por (drawn, self-biased): VDD --> PORN, low until VDD passes its release level --> efuse_seq
 CLK, EN, TM1:0, PORN --> efuse_seq (EN low or PORN low resets it)
                      --> S15:0, DIS, DISR, BEN, TS1/2/5, LCLK; DOUT, DONE"""


GUARANTEE = {
    "01": lambda mode: f"a fuse that reads 0 is below {fmt(mode['high_ohm'])} ohm",
    "00": lambda mode: f"the decision lies between {fmt(mode['low_ohm'])} and {fmt(mode['high_ohm'])} ohm",
    "10": lambda mode: f"a fuse that reads 1 is above {fmt(mode['low_ohm'])} ohm",
}


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    out += ["| " + " | ".join(str(cell).replace("|", "/") for cell in line) + " |" for line in lines]
    return out


def figure_cell(result):
    row = result["row"]
    if not result["values"]:
        return "not run"
    value, corner = result["worst"]
    text = with_unit(value, row.get("unit", ""))
    corners = by_corner(row, result["values"])
    if len(set(corners.values())) == 1:
        return text
    others = [f"{name} {fmt(figure)}" for name, figure in corners.items() if name != corner]
    if others:
        text += f" ({', '.join(others)})"
    return text


def corner_cell(result):
    if not result["values"]:
        return ""
    corners = {corner for _, corner in result["values"]}
    figures = {value for value, _ in result["values"]}
    return "all" if len(corners) > 1 and len(figures) == 1 else result["worst"][1]


def ranges_lines(ranges):
    """The operating ranges of IREF and the clock as given in RANGES, or that they are not yet measured."""
    lines = []
    for quantity, low, high, unit, rows, commit, date in ranges:
        if None in (low, high, rows, commit, date):
            lines.append([quantity, "not yet measured", "", ""])
        else:
            lines.append([quantity, f"{fmt(low)} to {with_unit(high, unit)}", rows, f"commit {commit}, {date}"])
    return table(["quantity", "range", "rows that bound it", "run"], lines)


def macro_section(macro, layout_reports):
    """The hard macro: outline, pins and views."""
    lef, cell = macro["lef"], macro["cell"]
    width, height = lef["size"]
    lines = [
        "",
        f"### The hard macro {cell}",
        "",
        f"The analog part of the IP is one hard macro, {cell}: the drawn core, the drawn column select and the "
        f"power-on reset, placed and joined by layout/efuse_macro.py. The sequencer is not in it: it is "
        "delivered as synthesisable RTL, rtl/efuse_seq.sv, which the project takes through the kit's stock "
        "OpenROAD flow (flow/) for its timing and supply rows. Its outline, from the SIZE of "
        f"{macro['lef_path']}, is {coord(width)} x {coord(height)} um ({fmt(width * height)} um2)"
        + (f", LEF class {lef['class']}" if lef["class"] else "") + ". "
        "The pins are listed below as that LEF gives them: direction, layer, the outline's side that each "
        "reaches, and where along it it lies, in um from the outline's lower-left corner.",
        "",
    ]
    lines += table(["pin", "direction", "layer", "edge", "along the edge, um"], pin_lines(lef))
    undirected = [line[0] for line in pin_lines(lef) if line[1] == "not given"]
    if undirected:
        lines += ["", f"The LEF gives no DIRECTION for {', '.join(undirected)}; the IP's pin table above gives "
                  "their function."]
    lines += ["", "Inside the IP, the macro's S0 to S15, DIS, DISR, BEN, TS1, TS2, TS5 and LCLK come from the "
              "sequencer, and Q and PORN go to it; QB is left open. VDD, VSS, SUB, VNW, IREF and F0 to F15 are the "
              "IP's own pins."]
    rebuilt = [item for report in layout_reports for item in items(report, "rebuilt").values()]
    lef_checks = [item for report in layout_reports for item in items(report, "lef").values()]
    schematic = macro["schematic"]
    lines += [
        "",
        "The macro's views:",
        "",
        f"- GDS: {macro['layout'] or 'build/gds/' + cell + '.gds'}, written by `make layout` "
        "(KLayout: layout/efuse_core.py, layout/colsel16.py and layout/por.py draw the blocks, "
        "layout/efuse_macro.py places them); not committed.",
        f"- LEF: {macro['lef_path']}, written by `make lef` (Magic, from the GDS) and committed"
        + ("; the macro's sign-off run checks it (" + "; ".join(f"{item['name']}: {item['status']}, {item.get('text', '')}"
                                                             for item in lef_checks + rebuilt) + ")"
           if lef_checks or rebuilt else "") + ".",
        f"- Schematic: {schematic[0]}" + (f", with the block files {', '.join(schematic[1:])}" if schematic[1:] else "")
        + ".",
        f"- Extracted netlist: netlists/{cell}.spice in the sign-off run's folder of {macro['config']['name']} "
        f"(`signoff run {macro['config']['path']}`), capacitance only; the read path's rows run on the same "
        "layout, extracted the same way in their own run.",
        "- Real-number model: rtl/efuse_model.sv, for chip simulations.",
    ]
    return lines


def power_section(power, corners):
    """PORN's levels, current and start-up, and the first read after power-up."""
    results, fast = power["results"], power["fast"]
    names = [corner["name"] for corner in corners]
    lines = [
        "",
        f"## {SECTION['power']}. Power-on behaviour",
        "",
        "The power-on reset inside the macro holds PORN low while VDD is low, releases it once VDD passes its "
        "release level, and pulls it low again when VDD falls below its fall level. PORN low resets the sequencer "
        "as EN low does, so EN may be high through power-up: the first row read starts from the reset state once "
        "PORN is high. The power-on reset is self-biased, with no pin of its own; its quiescent current flows "
        "whenever VDD is up and is part of the supply_current row, which runs the whole macro.",
        "",
        "The table gives each figure at every corner, with the row that judges it and its state.",
        "",
    ]
    body = []
    for name, _, quantity, condition in POWER_ROWS:
        result = results[name]
        row = result["row"]
        figures = by_corner(row, result["values"]) if result["values"] else {}
        body.append([quantity, condition, limit_text(row)]
                    + [fmt(figures[corner]) if corner in figures else "not run" for corner in names]
                    + [row.get("unit", ""), f"{name} ({result['config']})", result["state"]])
        if name == "por_fall":
            release = by_corner(results["por_release"]["row"], results["por_release"]["values"])
            fall = by_corner(row, result["values"])
            body.append(["hysteresis", "release less fall, power-on reset alone", ""]
                        + [fmt(1000 * (release[corner] - fall[corner])) if corner in release and corner in fall
                           else "not run" for corner in names] + ["mV", "", ""])
    for quantity, words, unit in FAST_FIGURES:
        body.append([words, "VDD from 0 to the corner's supply in 1 us, power-on reset alone", "none"]
                    + [fmt(fast[corner][quantity]) if corner in fast else "not run" for corner in names]
                    + [unit, f"printed by the {power['bench']} bench ({power['config']})", "printed"])
    lines += table(["figure", "condition", "limit"] + names + ["unit", "row (run)", "state"], body)
    lines += [
        "",
        f"The last two lines are no row's figures: the {power['bench']} bench prints them beside its rows, and they "
        f"are read from its logs in the run {power['config']} (spec/{power['bench']}/CORNER/run.log). On a fast ramp "
        "PORN is held after the ramp's end while the reset's own reference settles; a read cannot start before.",
    ]
    return lines


def layout_section(judged, layout_configs):
    """DRC, LVS and extraction of every drawn cell, and its area, from the runs' reports."""
    lines = ["", f"## {SECTION['layout']}. Layout", ""]
    lines += ["Every drawn cell is checked in the sign-off run of its own configuration: DRC with the kit's "
              "KLayout deck, LVS by Magic and netgen against its schematic, and the extraction (capacitance only) "
              "that its rows simulate. The areas are signoff's, from LVS.", ""]
    body = []
    for name in layout_configs:
        report = judged[name][0]
        found = {check: items(report, check) for check in ("drc", "lvs", "pex")}
        for check, entries in found.items():
            if not entries:
                raise Unusable(f"the report of {name} has no {check} item")
        for cell in dict.fromkeys(cell for entries in found.values() for cell in entries):
            area = report.get("figures", {}).get(f"{cell}.area_um2")
            # the extraction's words without the path of the run's netlist
            body.append([cell, name] + [
                f"{found[check][cell]['status']}: {re.sub(r' in [^ ]+$', '', found[check][cell].get('text', ''))}"
                if cell in found[check] else "not run" for check in ("drc", "lvs", "pex")]
                + [f"{fmt(area)} um2" if area is not None else ""])
    lines += table(["cell", "run", "DRC", "LVS", "extraction", "area"], body)
    return lines


def write(args, configs, judged, samples, modes, timing, macro, power):
    efuse = next(config for config in configs if config["name"] == args.read_config)
    corners = efuse["corners"]
    runs = {name: report for name, (report, _) in judged.items()}
    stamp = f"commit {args.commit}, {args.date}"
    run_words = ", ".join(f"{name} ({report['verdict']})" for name, report in runs.items())
    period = timing["period"]
    lines = [
        f"Generated by `make datasheet` (doc/datasheet.py) from the sign-off runs of {stamp}. "
        "Edit the generator, not this file.",
        "",
        "# Pegmar eFuse read path datasheet",
        "",
        f"Every figure below comes from the sign-off runs {run_words} at {stamp}, "
        "unless its line names another source.",
        "",
        f"## {SECTION['description']}. Description",
        "",
        "Pegmar reads one 16-fuse row of a processor's repair and ID fuse bank on IHP SG13G2 "
        "sg13_lv devices, from 1.08 to 1.32 V and 0 to 105 C. An intact fuse is 500 ohm and a "
        "blown fuse 10 kohm or more. A cascoded PMOS mirror forces 15 uA into the selected fuse and "
        "into an rppd reference ladder, a PMOS-input preamplifier compares the two, a second gain "
        "stage follows it, and a StrongARM latch decides. The preamplifier's input pair sits in its "
        "own n-well at reverse body bias. "
        "The bits shift out serially, fuse 0 first, followed by a done flag. A power-on reset holds "
        "the sequencer while VDD is low.",
        "",
        "The IP's pins are listed in the table below.",
        "",
    ]
    lines += table(["pin", "direction", "level", "function"], [
        ["VDD", "supply", "1.08 to 1.32 V", "analog and logic supply"],
        ["VSS", "ground", "0 V", "fuse return and ground"],
        ["SUB", "bias", "0 V", "substrate ring tie"],
        ["VNW", "bias", "VDD", "n-well tie, also the input pair's own well NWIN"],
        ["IREF", "input", "10 uA into the pin", "reference current, into an NMOS diode to VSS"],
        ["EN", "input", "0 / VDD", "read enable, low resets the sequencer; the power-on reset inside the "
                                   f"macro also resets it while VDD is low (section {SECTION['power']})"],
        ["CLK", "input", "0 / VDD, 50 MHz", "sequencer clock"],
        ["TM1, TM0", "input", "0 / VDD", "read mode"],
        ["F0 to F15", "analog", "15 uA out when selected", "fuses, each to VSS"],
        ["DOUT", "output", "0 / VDD", "serial bits, fuse 0 first"],
        ["DONE", "output", "0 / VDD", "high once the row is out and both check reads passed"],
    ])
    lines += ["", "The blocks are connected as follows.", "", "```", DIAGRAM, "```", "",
              "Q is 1 when V(BLS) is above V(SENSE), that is when the fuse is above the tap. "
              "The modes are given in the table below. The guarantees hold at the worst corner and "
              f"3 sigma over mismatch, as derived in section {SECTION['procedure']}.", ""]
    mode_words = {
        "00": "normal read, 0 below the tap and 1 above",
        "01": "margin read, every intact fuse reads 0",
        "10": "margin read, every blown fuse reads 1",
    }
    mode_lines = []
    for mode in modes:
        mode_lines.append([mode["mode"] + (" and 11" if mode["mode"] == "00" else ""),
                           mode["tap"].replace("k", " kohm"), mode_words[mode["mode"]],
                           GUARANTEE[mode["mode"]](mode)])
    lines += table(["mode (TM1 TM0)", "tap", "use", "guarantee"], mode_lines)
    lines += macro_section(macro, [runs[name] for name in args.layout_config])

    # timing
    fuse = timing["fuse"]
    lines += [
        "",
        f"## {SECTION['timing']}. Timing",
        "",
        f"A fuse takes four clock cycles ({fmt(fuse['read'])} ns at {fmt(1000 / period)} MHz). "
        "The edges of one fuse read are given below from its select edge, as the sequencer makes them "
        "in an Icarus run of doc/row_dump.sv with rtl/efuse_seq.sv at the same commit "
        "(logic view, no corner).",
        "",
    ]
    lines += table(["edge", "time"], [
        ["S_i rises (column selected)", "0"],
        ["DIS and DISR fall (bit line released)", f"{fmt(fuse['dis_fall'])} ns"],
        ["LCLK rises (latch decides)", f"{fmt(fuse['lclk_rise'])} ns"],
        ["DIS and DISR rise, bit captured", f"{fmt(fuse['dis_rise'])} ns"],
        ["S_i falls (column deselected)", f"{fmt(fuse['sel_fall'])} ns"],
        ["LCLK falls (latch reset)", f"{fmt(fuse['lclk_fall'])} ns"],
        ["S_i+1 rises", f"{fmt(fuse['read'])} ns"],
    ])
    lines += [
        "",
        f"A row read takes {fmt(timing['read_time'])} ns ({timing['cycles']} cycles) from the first rising CLK "
        f"edge with EN high to DONE rising. That is {timing['cycles'] - ROW_CYCLES} cycles of the enable "
        "synchroniser and the idle state, 16 cycles for the bias to settle, two check reads and 16 fuses of "
        "four cycles each, and 16 shift cycles. "
        f"The first check read's latch clock rises {fmt(timing['first_latch'])} ns after that edge. "
        "DOUT changes on the rising clock edge and holds fuse k during the k-th of the 16 clock periods "
        f"that start {fmt(timing['shift_start'])} ns after it, so it is sampled on the falling edge. "
        "DONE rises on the rising edge after fuse 15 and stays high until EN falls or PORN falls. "
        "With EN high through power-up, the same count starts at the first rising CLK edge after PORN "
        f"rises (section {SECTION['power']}). "
        f"The dump's pattern {timing['pattern']:016b} (fuse 15 first) was read back from DOUT as "
        f"{timing['read_back']:016b}.",
        "",
        "![read timing](read_timing.png)",
        "",
        "The figure shows one fuse read and the whole row, drawn by doc/plots.py from the same Icarus dump.",
    ]

    # power-on
    lines += power_section(power, corners)

    # tester
    lines += [
        "",
        f"## {SECTION['procedure']}. Margin-read procedure",
        "",
        "The production tester reads every row in the order below. Each read starts with EN low.",
        "",
        "1. Power up with IREF at 10 uA and CLK running, and wait until VDD is within 1.08 to 1.32 V. "
        f"EN may be high meanwhile: PORN holds the sequencer until VDD passes its release level (section {SECTION['power']}).",
        "2. Set TM = 01 and raise EN. Clock until DONE rises and take the 16 bits from DOUT. "
        "Every intact fuse must read 0. Lower EN.",
        "3. Set TM = 10 and raise EN. Clock until DONE rises and take the 16 bits. "
        "Every blown fuse must read 1. Lower EN.",
        "4. Set TM = 00 and raise EN. Clock until DONE rises and take the 16 bits. These are the row's contents. "
        "Lower EN.",
        f"5. DONE must rise {timing['cycles']} clock cycles after the first clock edge with EN high, in every "
        "read. DONE staying low means that a check read failed, because IREF is missing or the comparator is "
        "stuck, and none of that read's bits can be trusted. The tester then checks IREF and repeats the read "
        "once, and rejects the part if DONE stays low again.",
        "",
        "A row passes when steps 2 and 3 agree with step 4, bit for bit. A fuse that differs between the "
        "modes lies near a flip point and is treated as unreliable.",
        "",
        "The flip resistance lies within the range below at the worst corner and 3 sigma over mismatch. "
        "The percentages are the flip rows' figures against the tap's own resistance at the same corner, "
        "applied to the nominal tap as tap x (1 + figure). The ohms take the tap's resistance at each corner "
        "from every sample of the flip bench, so they include the ladder's process spread, and give the "
        "guarantee.",
        "",
    ]
    mode_lines = []
    for mode in modes:
        low = mode["tap_ohm"] * (1 + mode["low_pct"] / 100)
        high = mode["tap_ohm"] * (1 + mode["high_pct"] / 100)
        mode_lines.append([mode["mode"], mode["tap"],
                           f"{fmt(mode['low_pct'])} to {fmt(mode['high_pct'])} %",
                           f"{fmt(low)} to {fmt(high)} ohm",
                           f"{fmt(mode['low_ohm'])} to {fmt(mode['high_ohm'])} ohm",
                           GUARANTEE[mode["mode"]](mode), mode["result"]["state"]])
    lines += table(["mode", "tap", "3 sigma over corners", "nominal tap x (1 + figure)", "3 sigma over corners, ohm",
                    "guarantee", "row state"], mode_lines)
    missed = [mode["row"] for mode in modes if mode["result"]["state"] != "met"]
    lines += ["", f"View: {view_of(MODES[0][1])}, run {efuse['name']}, "
              f"{len(samples[(corners[0]['name'], modes[0]['tap'])]['error_pct'])} fixed-seed samples a corner."]
    if missed:
        lines += ["", f"The row{'s' if len(missed) > 1 else ''} {', '.join(missed)} "
                  f"{'miss' if len(missed) > 1 else 'misses'} the specification's 20 %, so the margin that "
                  f"mode gives is narrower than specified (section {SECTION['results']})."]

    # results
    words = "; ".join(f"{name}: {', '.join(sorted(report['netlist_words'])) or 'none'}"
                      for name, report in runs.items())
    meanings = []
    for word, meaning in NETLIST_WORDS:
        named = [name for name, report in runs.items() if word in report["netlist_words"]]
        if named:
            meanings.append(f"\"{word}\" ({', '.join(named)}) {meaning}")
    lines += [
        "",
        f"## {SECTION['results']}. Results",
        "",
        "The corners are given in the table below.",
        "",
    ]
    lines += table(["corner", "process", "VDD", "temperature", "resistors, capacitors"],
                   [[corner["name"], corner["process"], f"{fmt(corner['vdd'])} V", f"{fmt(corner['temp'])} C",
                     corner.get("res", "typical")] for corner in corners])
    lines += [
        "",
        "Every row of the sign-off runs is listed below with its limit, its worst figure (other corners in "
        "parentheses) and the corner of that figure. Rows with mismatch give the statistic over the "
        "fixed-seed samples of each corner. Signoff's own table (spec/table.md of each run) gives each row's "
        "state, with \"on the schematic\" added where a cell that the row's bench holds has no layout, and the "
        "netlist column of its values.csv reads, by run: "
        f"{words}. " + "; ".join(meanings) + (". " if meanings else "")
        + "The view column below says what each row simulated.",
        "",
    ]
    result_lines = []
    for name, (report, results) in judged.items():
        for result in results:
            row = result["row"]
            about = row["name"]
            if row.get("samples"):
                about += f", {row.get('statistic', 'worst')} of {row['samples']}"
            result_lines.append([about, limit_text(row) if row["name"] != "noise_estimate" else "none",
                                 figure_cell(result), corner_cell(result), result["view"], name,
                                 result["state"]])
    lines += table(["row", "limit", "figure", "worst corner", "view", "run", "state"], result_lines)

    lines += [
        "",
        "The preamplifier's input-referred noise is an estimate from .noise at the bias point, since "
        "ngspice's devices are silent in transient and it has no periodic noise analysis. The power-on reset "
        "is the one self-biased block; its start-up rows are por_startup and powerup_startup "
        f"(section {SECTION['power']}). The other blocks take their bias from IREF and none has a feedback "
        "amplifier, so no stability row applies; the noiref row shows that DONE stays low in a read with no IREF.",
    ]
    open_rows = [result for _, (_, results) in judged.items() for result in results if result["reason"]]
    if open_rows:
        lines += ["", "The open rows are given below with the reason recorded for each in the sign-off run "
                  "or in signoff/pending.", ""]
        lines += table(["row", "run", "state", "reason"],
                       [[result["row"]["name"], result["config"], result["state"], result["reason"]]
                        for result in open_rows])
    parts = [(key, reason) for key, reason in args.pending_rows
             if ":" not in key and key not in {result["row"]["name"] for result in open_rows}]
    if parts:
        lines += ["", "Parts of the specification not yet built and open findings (keys with no colon) are listed in signoff/pending as follows.", ""]
        lines += table(["key", "state"], parts)
    fault_lines = []
    for name, report in runs.items():
        for item in items(report, "faults").values():
            caught = re.match(r"caught by (\S+?):? ", item.get("text", ""))
            fault_lines.append([item["name"], name, "caught" if item["status"] == "pass" else "not caught",
                                f"by {caught.group(1)}" if caught else item.get("text", "")])
    if fault_lines:
        lines += ["", "The planted faults that the runs tried are listed below.", ""]
        lines += table(["fault", "run", "state", "result"], fault_lines)

    # layout
    lines += layout_section(judged, args.layout_config)

    # integration
    lines += [
        "",
        f"## {SECTION['integration']}. Integration",
        "",
        "- EN may be high through power-up. The power-on reset inside the macro holds the sequencer in reset "
        f"(PORN low) until VDD passes its release level, and again once VDD falls below its fall level (section "
        f"{SECTION['power']}). EN low also resets the sequencer, and it turns the mirror, the preamplifier and "
        "every column switch off.",
        "- IREF must be up when PORN releases: the check reads start soon after the release, and with no IREF "
        "they fail and DONE stays low. The power-up bench brings IREF up with VDD, whole from 0.8 V, the lower "
        "end of the release window.",
        "- IREF takes 10 uA from a high-impedance source, the bench or a bandgap reference. The benches "
        "feed it with 10 Mohm in parallel.",
        "- SUB is tied to the substrate ring and VNW to VDD at the IP. The input pair's own well NWIN is "
        "tied to VNW inside the core.",
        "- The fuses return to VSS. Only the selected column carries current, at most the fuse_current_peak "
        "row's figure, and with EN low at most the enable_low_leak row's figure.",
        "- The IP was tested against a 10 mV peak, 100 MHz sine with a 20 ns decay, repeated every 1 us "
        "at SUB and at VNW (disturbance row).",
        "- VDD feeds the sequencer as well as the macro. The supply_current row adds the two from "
        "separate runs with ideal sources, so the sequencer's clock-edge current on a shared VDD is not in "
        "any bench: give VDD a low impedance at the IP.",
        "",
        "The ranges of IREF and of the clock's frequency over which a row still reads right come from runs "
        "of their own, not from a sign-off run; the table gives them as recorded, with the rows that bound "
        "each range and the run that found it. Every sign-off bench runs at 10 uA and 50 MHz.",
        "",
    ]
    lines += ranges_lines(RANGES)

    # plots
    lines += [
        "",
        f"## {SECTION['plots']}. Plots",
        "",
        f"The flip error of every mismatch sample at each tap and corner, from the flip bench's sample logs "
        f"in run {efuse['name']} ({view_of(MODES[0][1])}), with the limits and the 3-sigma range of each corner:",
        "",
        "![flip distribution](flip_distribution.png)",
        "",
        "One read of an intact and a blown fuse at the 5k tap, from the latency bench's ss_cold deck of run "
        f"{efuse['name']}, rerun by doc/plots.py with ngspice and an added wrdata of BL, SENSE, the preamplifier "
        f"outputs, Q and LCLK ({view_of('latch_time')}):",
        "",
        "![read waveforms](read_waveforms.png)",
        "",
        f"The hard macro {macro['cell']}, from `make layout` (KLayout, layout/efuse_macro.py, its picture "
        "written with `-rd png=`):",
        "",
        f"![macro layout]({macro['cell']}_layout.png)",
        "",
        "The drawn core, from `make layout` (KLayout, layout/efuse_core.py):",
        "",
        "![core layout](efuse_core_layout.png)",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------
# main
# ------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(description="datasheet from a sign-off run")
    parser.add_argument("--run", default="build/signoff", help="folder holding one folder a configuration")
    parser.add_argument("--project", default=".", help="checkout whose signoff/ made the run")
    parser.add_argument("--config", action="append",
                        help=f"configurations, default {', '.join(CONFIGS)}")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--vcd", help="row dump to read instead of running doc/row_dump.sv")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--read-config", default="efuse", dest="read_config")
    parser.add_argument("--layout-config", action="append", dest="layout_config",
                        help=f"configurations of drawn cells, default {', '.join(LAYOUT_CONFIGS)}")
    parser.add_argument("--macro-config", default="macro", dest="macro_config")
    parser.add_argument("--por-config", default="por", dest="por_config")
    args = parser.parse_args(argv)
    args.config = args.config or CONFIGS
    args.layout_config = args.layout_config or LAYOUT_CONFIGS
    return args


def load(args):
    """Configurations, judged rows, flip samples, margins, the hard macro and the power-on figures of a run."""
    configs = [read_config(args.project, path) for path in args.config]
    names = [config["name"] for config in configs]
    for name in [args.read_config, args.macro_config, args.por_config] + args.layout_config:
        if name not in names:
            raise Unusable(f"no configuration is named {name}")
    args.pending_rows = read_pending(os.path.join(args.project, "signoff", "pending"))
    judged = {config["name"]: judge(config, args.run, args.pending_rows) for config in configs}
    efuse = next(config for config in configs if config["name"] == args.read_config)
    flip = next((row for row in efuse["rows"] if row["name"] == MODES[0][1]), None)
    if flip is None:
        raise Unusable(f"{efuse['path']} has no row {MODES[0][1]}")
    bench = flip["figure"].partition(".")[0]
    corners = flip.get("corners") or [corner["name"] for corner in efuse["corners"]]
    samples = flip_samples(os.path.join(args.run, efuse["name"], "spec", bench), corners)
    modes = margins(judged[efuse["name"]][1], samples)
    macro = read_macro(args, configs)
    power = power_on(args, configs, judged)
    return configs, judged, samples, modes, macro, power


def main(argv):
    args = arguments(argv)
    try:
        configs, judged, samples, modes, macro, power = load(args)
        vcd = args.vcd
        if not vcd:
            vcd = os.path.join("build", "doc", "row.vcd")
            dump_row(args.project, vcd)
        timing = row_timing(read_vcd(vcd))
        if timing["read_back"] != timing["pattern"]:
            raise Unusable(f"DOUT gave {timing['read_back']:016b} for the pattern {timing['pattern']:016b}")
        text = write(args, configs, judged, samples, modes, timing, macro, power)
    except Unusable as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
