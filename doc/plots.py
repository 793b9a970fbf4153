# ------------------------------------------------------------
# plots.py   datasheet plots from a sign-off run
# ------------------------------------------------------------
# usage: python3 doc/plots.py --run build/signoff --commit abc1234 --date 2026-12-25
#
# The plots are drawn as ImageMagick vector commands (MVG) and rendered by
# magick, since matplotlib is not installed on the build machine.

import argparse
import os
import shutil
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet
from datasheet import Unusable

BLUE, RED, GREY, GREEN, ORANGE = "#1f5fa8", "#b22222", "#888888", "#2e7d32", "#d2691e"
FONT = "DejaVu-Sans"


# ------------------------------------------------------------
# drawing
# ------------------------------------------------------------
class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.commands = [f"font {FONT}", "stroke-antialias 1"]

    def line(self, points, colour="black", width=1.0, dash=None):
        points = thin(points)
        self.commands += ["push graphic-context", f"stroke {colour}", f"stroke-width {width}", "fill none"]
        if dash:
            self.commands.append(f"stroke-dasharray {dash[0]} {dash[1]}")
        self.commands.append("polyline " + " ".join(f"{x:.1f},{y:.1f}" for x, y in points))
        self.commands.append("pop graphic-context")

    def box(self, x0, y0, x1, y1, colour, fill="none"):
        self.commands += ["push graphic-context", f"stroke {colour}", f"fill {fill}",
                          f"rectangle {x0:.1f},{y0:.1f} {x1:.1f},{y1:.1f}", "pop graphic-context"]

    def dot(self, x, y, colour, radius=2.2):
        self.commands += ["push graphic-context", "stroke none", f"fill {colour}",
                          f"circle {x:.1f},{y:.1f} {x + radius:.1f},{y:.1f}", "pop graphic-context"]

    def text(self, x, y, words, size=11, anchor="start", colour="black"):
        words = words.replace('"', "'").replace("%", "%%")
        self.commands += ["push graphic-context", "stroke none", f"fill {colour}", f"font-size {size}",
                          f"text-anchor {anchor}", f'text {x:.1f},{y:.1f} "{words}"', "pop graphic-context"]

    def save(self, path):
        command = ["magick", "-size", f"{self.width}x{self.height}", "xc:white",
                   "-draw", "\n".join(self.commands), "-colors", "64", "-strip", f"PNG8:{path}"]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode or not os.path.exists(path):
            raise Unusable(f"magick failed on {path}: {done.stderr.strip()[:200]}")


def thin(points):
    """At most the first, lowest, highest and last point of each pixel column."""
    if len(points) < 1000:
        return points
    kept, column = [], []
    for point in points + [(1e9, 0)]:
        if column and int(point[0]) != int(column[0][0]):
            chosen = {0, len(column) - 1, min(range(len(column)), key=lambda index: column[index][1]),
                      max(range(len(column)), key=lambda index: column[index][1])}
            kept += [column[index] for index in sorted(chosen)]
            column = []
        column.append(point)
    return kept


def ticks(low, high, count=5):
    span = (high - low) / count
    step = min((step for step in (base * 10 ** power for power in range(-4, 6) for base in (1, 2, 5))
                if step >= span), default=span)
    first = step * -(-low // step)
    found, value = [], first
    while value <= high + step * 1e-9:
        found.append(round(value, 10) + 0.0)
        value += step
    return found


class Panel:
    def __init__(self, canvas, left, top, width, height, x_range, y_range):
        self.canvas, self.left, self.top, self.width, self.height = canvas, left, top, width, height
        self.x_range, self.y_range = x_range, y_range

    def x(self, value):
        low, high = self.x_range
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.y_range
        return self.top + self.height - (value - low) / (high - low) * self.height

    def frame(self, x_label="", y_label="", title="", x_ticks=True, y_ticks=True):
        canvas = self.canvas
        canvas.box(self.left, self.top, self.left + self.width, self.top + self.height, "black")
        if y_ticks:
            for value in ticks(*self.y_range):
                y = self.y(value)
                canvas.line([(self.left - 4, y), (self.left, y)])
                canvas.line([(self.left, y), (self.left + self.width, y)], "#dddddd")
                canvas.text(self.left - 6, y + 4, f"{value + 0.0:g}", 10, "end")
        if x_ticks:
            for value in ticks(*self.x_range, 6):
                x = self.x(value)
                canvas.line([(x, self.top + self.height), (x, self.top + self.height + 4)])
                canvas.text(x, self.top + self.height + 16, f"{value + 0.0:g}", 10, "middle")
        if x_label:
            canvas.text(self.left + self.width / 2, self.top + self.height + 32, x_label, 11, "middle")
        if y_label:
            canvas.text(self.left, self.top - 6, y_label, 11, "start")
        if title:
            canvas.text(self.left + self.width / 2, self.top - 20, title, 12, "middle")


# ------------------------------------------------------------
# flip distribution
# ------------------------------------------------------------
def flip_plot(samples, corners, limit, path, caption):
    taps = [tap for _, _, _, tap in datasheet.MODES]
    taps = sorted(set(taps), key=taps.index)
    everything = [value for entry in samples.values() for value in entry["error_pct"]]
    low = min(min(everything), -limit) - 5
    high = max(max(everything), limit) + 5
    canvas = Canvas(900, 380)
    width = 250
    for index, tap in enumerate(sorted(taps, key=lambda tap: int(tap[:-1]))):
        panel = Panel(canvas, 70 + index * (width + 40), 60, width, 250, (-0.5, len(corners) - 0.5), (low, high))
        panel.frame(y_label="flip error, %" if index == 0 else "", title=f"{tap} tap", x_ticks=False)
        for bound in (-limit, limit):
            panel.canvas.line([(panel.x(-0.5), panel.y(bound)), (panel.x(len(corners) - 0.5), panel.y(bound))],
                              RED, 1.2, (6, 4))
        for position, corner in enumerate(corners):
            errors = samples[(corner, tap)]["error_pct"]
            for number, value in enumerate(errors):
                offset = ((number * 7919) % 41 - 20) / 20 * 0.18
                canvas.dot(panel.x(position + offset), panel.y(value), BLUE)
            bottom, top = datasheet.three_sigma(errors)
            mean = statistics.fmean(errors)
            x = panel.x(position + 0.32)
            canvas.line([(x, panel.y(bottom)), (x, panel.y(top))], "black", 1.5)
            for value in (bottom, top):
                canvas.line([(x - 4, panel.y(value)), (x + 4, panel.y(value))], "black", 1.5)
            canvas.line([(x - 6, panel.y(mean)), (x + 6, panel.y(mean))], "black", 2.5)
            canvas.text(panel.x(position), panel.top + panel.height + 16, corner, 10, "middle")
    canvas.text(70, 350, f"dots: {len(errors)} samples a corner; bar: mean and mean +- 3 sigma; "
                f"dashed: the specification's +-{limit:g} %", 10)
    canvas.text(70, 368, caption, 10, colour="#444444")
    canvas.save(path)


# ------------------------------------------------------------
# timing diagram from the row dump
# ------------------------------------------------------------
def digital(canvas, panel, wave, row, label, start, stop, bus=False):
    high_y, low_y = row - 7, row + 7
    canvas.text(panel.left - 8, row + 4, label, 10, "end")
    level = datasheet.level(wave, start)
    points, time = [], start
    changes = [(moment, value) for moment, value in wave if start < moment < stop]
    if bus:
        edges = [start] + [moment for moment, _ in changes] + [stop]
        for begin, end in zip(edges, edges[1:]):
            value = datasheet.level(wave, begin)
            colour = GREY if not value else GREEN
            if value:
                canvas.box(panel.x(begin), high_y, panel.x(end), low_y, colour, "#d8ecd8")
            else:
                canvas.line([(panel.x(begin), row), (panel.x(end), row)], colour)
        return
    y = lambda value: high_y if value else low_y
    points.append((panel.x(start), y(level)))
    for moment, value in changes:
        points += [(panel.x(moment), y(level)), (panel.x(moment), y(value))]
        level = value
    points.append((panel.x(stop), y(level)))
    canvas.line(points, BLUE, 1.3)


def timing_plot(waves, timing, path, caption):
    canvas = Canvas(900, 540)
    zero = [time for time, value in waves["s"] if value == 1][0]
    one = Panel(canvas, 90, 40, 780, 180, (-10, 90), (0, 1))
    one.frame(x_label="", title="one fuse read, time from its select edge, ns", y_ticks=False, x_ticks=False)
    for value in range(-10, 91, 10):
        canvas.line([(one.x(value), one.top), (one.x(value), one.top + one.height)], "#e4e4e4")
        canvas.text(one.x(value), one.top + one.height + 14, f"{value}", 10, "middle")
    shifted = {name: [(time - zero, value) for time, value in wave] for name, wave in waves.items()}
    select = [(time, (value or 0) & 1) for time, value in shifted["s"]]
    for index, (name, wave) in enumerate([("CLK", shifted["clk"]), ("S0", select), ("DIS", shifted["dis"]),
                                          ("DISR", shifted["disr"]), ("LCLK", shifted["lclk"]),
                                          ("Q", shifted["q"])]):
        digital(canvas, one, wave, one.top + 16 + index * 28, name, -10, 90)

    row = Panel(canvas, 90, 280, 780, 170, (0, (timing["done"] + 120) / 1000), (0, 1))
    row.frame(x_label="time, us", title="row read, mode 00", y_ticks=False)
    micro = {name: [(time / 1000, value) for time, value in wave] for name, wave in waves.items()}
    selected = [(time, 1 if value else 0) for time, value in micro["s"]]
    for index, (name, wave, bus) in enumerate([("EN", micro["en"], False), ("BEN", micro["ben"], False),
                                               ("S15:0", selected, True), ("LCLK", micro["lclk"], False),
                                               ("DOUT", micro["dout"], False), ("DONE", micro["done"], False)]):
        digital(canvas, row, wave, row.top + 16 + index * 27, name, 0, row.x_range[1], bus)
    canvas.text(90, 506, f"Row read {timing['read_time']:g} ns from the first clock edge with EN high to DONE at {1000 / timing['period']:g} MHz; "
                "DOUT holds fuse 0 first, sampled on the falling edge.", 10)
    canvas.text(90, 524, caption, 10, colour="#444444")
    canvas.save(path)


# ------------------------------------------------------------
# one read from the latency deck
# ------------------------------------------------------------
VECTORS = [("v(xdut.bls)", "BLS"), ("v(xdut.xcore_sense)", "SENSE"), ("v(xdut.xcore_outp)", "OUTP"),
           ("v(xdut.xcore_outn)", "OUTN"), ("v(q)", "Q"), ("v(lclk)", "LCLK"), ("v(xdut.bl)", "BL")]


def rerun_latency(folder, work):
    """Runs the deck of FOLDER again in WORK with a wrdata of the read's nodes."""
    for name in ("run.sp", "cells.spice"):
        if not os.path.exists(os.path.join(folder, name)):
            raise Unusable(f"{folder}/{name} is missing")
    # the run's own ngspice start-up file loads the kit's compact models
    init = os.path.join(folder, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.exists(init):
        raise Unusable(f"{os.path.normpath(init)} is missing")
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(folder, "cells.spice"), work)
    shutil.copy(init, work)
    deck = open(os.path.join(folder, "run.sp")).read().splitlines()
    saved = " ".join(vector for vector, _ in VECTORS)
    changed, out = 0, []
    for line in deck:
        if line.startswith("save "):
            out.append(f"save {saved} v(vdd) v(s1)")
            changed += 1
            continue
        out.append(line)
        if line.startswith("tran "):
            out.append(f"wrdata waves.txt {saved}")
            changed += 1
        if line.strip() == ".control":
            out.append("set num_threads=1")
            changed += 1
    if changed != 3:
        raise Unusable(f"{folder}/run.sp has no single save, tran and .control line to extend")
    open(os.path.join(work, "run.sp"), "w").write("\n".join(out) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    open(os.path.join(work, "run.log"), "w").write(done.stdout + done.stderr)
    if done.returncode or not os.path.exists(os.path.join(work, "waves.txt")):
        raise Unusable(f"ngspice failed on {work}/run.sp, see {work}/run.log")
    return read_wrdata(os.path.join(work, "waves.txt"), len(VECTORS))


def read_wrdata(path, count):
    """wrdata columns: time, value for each vector."""
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(open(path), start=1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise Unusable(f"{path}:{number} has {len(fields)} columns, not {2 * count}")
        values = [datasheet.number(field, f"{path}:{number}") for field in fields]
        columns[0].append(values[0] * 1e9)
        for index in range(count):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 10:
        raise Unusable(f"{path} holds too few points")
    return columns


def waveform_plot(columns, path, caption, vdd):
    time = columns[0]
    trace = {label: columns[index + 1] for index, (_, label) in enumerate(VECTORS)}
    canvas = Canvas(900, 560)
    stop = time[-1]
    window = [index for index, moment in enumerate(time) if moment >= 10]

    def span(labels):
        found = [trace[label][index] for label in labels for index in window]
        low, high = min(found), max(found)
        pad = (high - low) * 0.08 or 0.01
        return low - pad, high + pad

    panels = [
        (["BL", "BLS", "SENSE"], "bit line and reference, V", [GREY, BLUE, RED]),
        (["OUTP", "OUTN"], "preamplifier outputs, V", [BLUE, RED]),
        (["LCLK", "Q"], "latch clock and output, V", [GREY, BLUE]),
    ]
    for index, (labels, title, colours) in enumerate(panels):
        low, high = span(labels) if index < 2 else (-0.1, vdd + 0.1)
        panel = Panel(canvas, 80, 40 + index * 160, 700, 110, (0, stop), (low, high))
        panel.frame(x_label="time, ns" if index == 2 else "", y_label=title, x_ticks=index == 2)
        for label, colour in zip(labels, colours):
            canvas.line([(panel.x(moment), panel.y(value)) for moment, value in zip(time, trace[label])
                         if moment >= 0], colour, 1.3)
        for number, (label, colour) in enumerate(zip(labels, colours)):
            canvas.text(panel.left + panel.width + 12, panel.top + 14 + number * 16, label, 11, colour=colour)
    canvas.text(80, 530, "fuse 0 is 500 ohm (intact) and fuse 1 10 kohm (blown), read at the 5k tap; "
                "Q is 0 then 1", 10)
    canvas.text(80, 548, caption, 10, colour="#444444")
    canvas.save(path)


# ------------------------------------------------------------
# main
# ------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff")
    parser.add_argument("--project", default=".")
    parser.add_argument("--config", default="signoff/efuse.toml")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--vcd")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--work", default="build/doc")
    args = parser.parse_args(argv)
    try:
        config = datasheet.read_config(args.project, args.config)
        name = config["name"]
        stamp = f"run {name}, commit {args.commit}, {args.date}"
        flip = next((row for row in config["rows"] if row["name"] == datasheet.MODES[0][1]), None)
        if flip is None:
            raise Unusable(f"{args.config} has no row {datasheet.MODES[0][1]}")
        corners = flip.get("corners") or [corner["name"] for corner in config["corners"]]
        samples = datasheet.flip_samples(os.path.join(args.run, name, "spec", flip["figure"].partition(".")[0]),
                                         corners)
        flip_plot(samples, corners, flip["max"], os.path.join(args.output, "flip_distribution.png"),
                  f"Flip bench sample logs of {stamp}; extracted core, schematic column select.")

        vcd = args.vcd
        if not vcd:
            vcd = os.path.join(args.work, "row.vcd")
            datasheet.dump_row(args.project, vcd)
        waves = datasheet.read_vcd(vcd)
        timing = datasheet.row_timing(waves)
        timing_plot(waves, timing, os.path.join(args.output, "read_timing.png"),
                    f"Icarus dump of doc/row_dump.sv with rtl/efuse_seq.sv at commit {args.commit}; logic view.")

        corner = "ss_cold"
        folder = os.path.join(args.run, name, "spec", "latency", corner)
        columns = rerun_latency(folder, os.path.join(args.work, "latency"))
        vdd = next(entry["vdd"] for entry in config["corners"] if entry["name"] == corner)
        waveform_plot(columns, os.path.join(args.output, "read_waveforms.png"),
                      f"Latency deck of {stamp} at {corner}, rerun with an added wrdata; extracted core.", vdd)
    except Unusable as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in ("flip_distribution.png", "read_timing.png", "read_waveforms.png"):
        print(f"plots: wrote {os.path.join(args.output, name)} ({os.path.getsize(os.path.join(args.output, name))} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
