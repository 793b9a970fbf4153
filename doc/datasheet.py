# ------------------------------------------------------------
# datasheet.py   writes doc/datasheet.md from a sign-off run
# ------------------------------------------------------------
# usage: python3 doc/datasheet.py --run build/signoff --commit abc1234 --date 2026-12-25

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
    """A run, configuration or dump that the datasheet cannot be made from."""


# ------------------------------------------------------------
# views
# ------------------------------------------------------------
# Signoff's own table calls every row of efuse.toml "on the schematic"
# because the column select has no layout, although the core in it is
# simulated from its extracted layout. This table gives each row its view.
VIEWS = [
    ("core_read",       "extracted core"),
    ("preamp_*",        "preamplifier schematic"),
    ("noise_estimate",  "preamplifier schematic, .noise"),
    ("rbb_benefit",     "preamplifier schematic"),
    ("model_*",         "model against extracted core"),
    ("logic_*",         "logic, Icarus"),
    ("flow_*",          "logic, gate level"),
    ("supply_current",  "extracted core, schematic column select, pin drivers; the routed sequencer on the kit's transistors in its own run of the same read"),
    ("sequencer_gates", "routed sequencer on the kit's transistors"),
    ("*",               "extracted core, schematic column select"),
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
    return {"name": name, "path": path, "rows": rows, "corners": corners}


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
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise Unusable(f"{path} is missing")
    with stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise Unusable(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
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
    return values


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
    known = {row["name"] for row in config["rows"]}
    values = read_values(os.path.join(folder, "spec", "values.csv"), known)
    report = read_report(os.path.join(folder, "report.json"), name)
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
            try:
                text = open(log, errors="replace").read()
            except FileNotFoundError:
                raise Unusable(f"{log} is missing")
            for _, _, _, tap in MODES:
                figures = {}
                for quantity in (f"err_{tap}_pct", f"rtap_{tap}_ohm"):
                    found = re.findall(rf"^{quantity}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
                    if len(found) != 1:
                        raise Unusable(f"{log} prints {quantity} {len(found)} times, not once")
                    figures[quantity] = number(found[0], log)
                error = figures[f"err_{tap}_pct"]
                entry_list = samples.setdefault((corner, tap), {"error_pct": [], "flip_ohm": []})
                entry_list["error_pct"].append(error)
                entry_list["flip_ohm"].append(figures[f"rtap_{tap}_ohm"] * (1 + error / 100))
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
 IREF 10 uA --> mirror --- IOF 15 uA -------------------> BL ---------+
                       --- IOR 15 uA --> FORCE --> dummy switch --> tap 1k/2k/5k (rppd)
                                         FORCE <-- DISR discharge        |
                                                   sense gate --> SENSE  |
                preamp (pair in own well NWIN = VNW), INP = BLS, INN = SENSE
                amp2 (PMOS pair, rppd loads), takes the latch's kick
                latch (StrongARM, NOR SR) --> Q --------------------------+--> efuse_seq
 colsel16: BL --> 16 NMOS switches --> F0..F15 (fuses to VSS); DIS --> VSS
           BL --> always-on gate --> BLS (Kelvin sense at the common drain)
 CLK, EN, TM1:0 --> efuse_seq --> S15:0, DIS, DISR, BEN, TS1/2/5, LCLK; DOUT, DONE"""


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


def write(args, configs, judged, samples, modes, timing):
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
        "## 1. Description",
        "",
        "Pegmar reads one 16-fuse row of a processor's repair and ID fuse bank on IHP SG13G2 "
        "sg13_lv devices, from 1.08 to 1.32 V and 0 to 105 C. An intact fuse is 500 ohm and a "
        "blown fuse 10 kohm or more. A cascoded PMOS mirror forces 15 uA into the selected fuse and "
        "into an rppd reference ladder, a PMOS-input preamplifier compares the two, a second gain "
        "stage follows it, and a StrongARM latch decides. The preamplifier's input pair sits in its "
        "own n-well at reverse body bias. "
        "The bits shift out serially, fuse 0 first, followed by a done flag.",
        "",
        "The pins are listed in the table below.",
        "",
    ]
    lines += table(["pin", "direction", "level", "function"], [
        ["VDD", "supply", "1.08 to 1.32 V", "analog and logic supply"],
        ["VSS", "ground", "0 V", "fuse return and ground"],
        ["SUB", "bias", "0 V", "substrate ring tie"],
        ["VNW", "bias", "VDD", "n-well tie, also the input pair's own well NWIN"],
        ["IREF", "input", "10 uA into the pin", "reference current, into an NMOS diode to VSS"],
        ["EN", "input", "0 / VDD", "read enable, low resets the sequencer"],
        ["CLK", "input", "0 / VDD, 50 MHz", "sequencer clock"],
        ["TM1, TM0", "input", "0 / VDD", "read mode"],
        ["F0 to F15", "analog", "15 uA out when selected", "fuses, each to VSS"],
        ["DOUT", "output", "0 / VDD", "serial bits, fuse 0 first"],
        ["DONE", "output", "0 / VDD", "high once the row is out and both check reads passed"],
    ])
    lines += ["", "The blocks are connected as follows.", "", "```", DIAGRAM, "```", "",
              "Q is 1 when V(BLS) is above V(SENSE), that is when the fuse is above the tap. "
              "The modes are given in the table below. The guarantees hold at the worst corner and "
              "3 sigma over mismatch, as derived in section 3.", ""]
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

    # timing
    fuse = timing["fuse"]
    lines += [
        "",
        "## 2. Timing",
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
    row_cycles = timing["cycles"]
    lines += [
        "",
        f"A row read takes {fmt(timing['read_time'])} ns ({timing['cycles']} cycles) from the first rising CLK "
        f"edge with EN high to DONE rising. That is {timing['cycles'] - ROW_CYCLES} cycles of the enable "
        "synchroniser and the idle state, 16 cycles for the bias to settle, two check reads and 16 fuses of "
        "four cycles each, and 16 shift cycles. "
        f"The first check read's latch clock rises {fmt(timing['first_latch'])} ns after that edge. "
        "DOUT changes on the rising clock edge and holds fuse k during the k-th of the 16 clock periods "
        f"that start {fmt(timing['shift_start'])} ns after it, so it is sampled on the falling edge. "
        "DONE rises on the rising edge after fuse 15 and stays high until EN falls. "
        f"The dump's pattern {timing['pattern']:016b} (fuse 15 first) was read back from DOUT as "
        f"{timing['read_back']:016b}.",
        "",
        "![read timing](read_timing.png)",
        "",
        "The figure shows one fuse read and the whole row, drawn by doc/plots.py from the same Icarus dump.",
    ]

    # tester
    lines += [
        "",
        "## 3. Margin-read procedure",
        "",
        "The production tester reads every row in the order below. Each read starts with EN low.",
        "",
        "1. Power up with EN low, IREF at 10 uA and CLK running, and wait until VDD is within 1.08 to 1.32 V.",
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
    lines += ["", f"View: extracted core with the schematic column select, run {efuse['name']}, "
              f"{len(samples[(corners[0]['name'], modes[0]['tap'])]['error_pct'])} fixed-seed samples a corner."]
    if missed:
        lines += ["", f"The row{'s' if len(missed) > 1 else ''} {', '.join(missed)} "
                  f"{'miss' if len(missed) > 1 else 'misses'} the specification's 20 %, so the margin that "
                  f"mode gives is narrower than specified (section 4)."]

    # results
    lines += [
        "",
        "## 4. Results",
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
        "fixed-seed samples of each corner. The view column says what was simulated, since signoff's own "
        "table calls every row of the read path \"on the schematic\" while its core is extracted.",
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

    core = judged.get(args.layout_config)
    if core:
        report = core[0]
        layout = []
        for check in ("drc", "lvs", "pex"):
            found = items(report, check)
            if not found:
                raise Unusable(f"the report of {report['name']} has no {check} item")
            layout += [[check.upper(), item["name"], item["status"], item.get("text", "")] for item in found.values()]
        area = report.get("figures", {}).get("efuse_core.area_um2")
        lines += ["", f"The drawn core's layout checks in run {report['name']} are given below"
                  + (f". Its area is {fmt(area)} um2." if area is not None else ".")]
        lines += [""] + table(["check", "cell", "state", "result"], layout)

    lines += [
        "",
        "The preamplifier's input-referred noise is an estimate from .noise at the bias point, since "
        "ngspice's devices are silent in transient and it has no periodic noise analysis. No block has "
        "a feedback amplifier or a self-biased start-up, since the bias comes from IREF, so no stability "
        "or start-up row applies. The noiref row shows instead that DONE stays low in a read with no IREF.",
    ]
    open_rows = [result for _, (_, results) in judged.items() for result in results if result["reason"]]
    if open_rows:
        lines += ["", "The open rows are given below with the reason recorded for each in the sign-off run "
                  "or in signoff/pending.", ""]
        lines += table(["row", "state", "reason"],
                       [[result["row"]["name"], result["state"], result["reason"]] for result in open_rows])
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

    # integration
    lines += [
        "",
        "## 5. Integration",
        "",
        "- EN must be low while VDD ramps. EN low is the sequencer's only reset, and it also turns the "
        "mirror, the preamplifier and every column switch off.",
        "- IREF takes 10 uA from a high-impedance source, the bench or a bandgap reference. The benches "
        "feed it with 10 Mohm in parallel. With no IREF the check reads fail and DONE stays low.",
        "- SUB is tied to the substrate ring and VNW to VDD at the IP. The input pair's own well NWIN is "
        "tied to VNW inside the core.",
        "- The fuses return to VSS. Only the selected column carries current, at most the fuse_current_peak "
        "row's figure, and with EN low at most the enable_low_leak row's figure.",
        "- The IP was tested against a 10 mV peak, 100 MHz sine with a 20 ns decay, repeated every 1 us "
        "at SUB and at VNW (disturbance row).",
        "- VDD feeds the sequencer as well as the analog blocks. The supply_current row adds the two from "
        "separate runs with ideal sources, so the sequencer's clock-edge current on a shared VDD is not in "
        "any bench: give VDD a low impedance at the IP.",
    ]

    # plots
    lines += [
        "",
        "## 6. Plots",
        "",
        f"The flip error of every mismatch sample at each tap and corner, from the flip bench's sample logs "
        f"in run {efuse['name']} (extracted core), with the limits and the 3-sigma range of each corner:",
        "",
        "![flip distribution](flip_distribution.png)",
        "",
        "One read of an intact and a blown fuse at the 5k tap, from the latency bench's ss_cold deck of run "
        f"{efuse['name']}, rerun by doc/plots.py with ngspice and an added wrdata of BL, SENSE, the preamplifier "
        "outputs, Q and LCLK (extracted core):",
        "",
        "![read waveforms](read_waveforms.png)",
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
    parser.add_argument("--config", action="append", help="configurations, default signoff/efuse.toml and core.toml")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--vcd", help="row dump to read instead of running doc/row_dump.sv")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--read-config", default="efuse", dest="read_config")
    parser.add_argument("--layout-config", default="core", dest="layout_config")
    return parser.parse_args(argv)


def load(args):
    """Configurations, judged rows, flip samples and margins of a run."""
    configs = [read_config(args.project, path) for path in args.config or ["signoff/efuse.toml", "signoff/core.toml"]]
    if args.read_config not in [config["name"] for config in configs]:
        raise Unusable(f"no configuration is named {args.read_config}")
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
    return configs, judged, samples, modes


def main(argv):
    args = arguments(argv)
    try:
        configs, judged, samples, modes = load(args)
        vcd = args.vcd
        if not vcd:
            vcd = os.path.join("build", "doc", "row.vcd")
            dump_row(args.project, vcd)
        timing = row_timing(read_vcd(vcd))
        if timing["read_back"] != timing["pattern"]:
            raise Unusable(f"DOUT gave {timing['read_back']:016b} for the pattern {timing['pattern']:016b}")
        text = write(args, configs, judged, samples, modes, timing)
    except Unusable as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
