# ------------------------------------------------------------
# por_plot.py   the power-on reset's datasheet plots
# ------------------------------------------------------------
# usage: python3 benches/por_plot.py --run build/por --commit abc1234
#
# Reads the run folders of benches/por.sp (signoff sim signoff/por.toml
# por --corner C --out RUN/C, the hand corners as RUN/ss105 and RUN/ff0,
# mismatch as RUN/mc; signoff names the hand corners ss_cold_temp_105.0 and
# ff_hot_temp_0.0 inside them) and draws
#   notes/por-levels.png     release and fall levels at each process and
#                            temperature point, and the 40 mismatch samples
#   notes/por-waveforms.png  PORN on the slow ramp and dip at tt, and on the
#                            1 us ramp at the three corners
# with ImageMagick (MVG). It computes nothing: the figures are the deck's.

import argparse
import glob
import os
import subprocess

BLUE, RED, GREY, GREEN, ORANGE = "#1f5fa8", "#b22222", "#888888", "#2e7d32", "#d2691e"
HERE = os.path.dirname(os.path.abspath(__file__))
NOTES = os.path.join(HERE, "..", "notes")


class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.cmd = ["font DejaVu-Sans", "stroke-antialias 1"]

    def line(self, pts, colour="black", width=1.0):
        step = max(1, len(pts) // 1500)
        pts = pts[::step] + [pts[-1]]
        self.cmd += ["push graphic-context", f"stroke {colour}", f"stroke-width {width}", "fill none",
                     "polyline " + " ".join(f"{x:.1f},{y:.1f}" for x, y in pts), "pop graphic-context"]

    def dot(self, x, y, colour, r=3.0):
        self.cmd += ["push graphic-context", "stroke none", f"fill {colour}",
                     f"circle {x:.1f},{y:.1f} {x + r:.1f},{y:.1f}", "pop graphic-context"]

    def text(self, x, y, words, size=11, anchor="start", colour="black"):
        words = words.replace('"', "'")
        self.cmd += ["push graphic-context", "stroke none", f"fill {colour}", f"font-size {size}",
                     f"text-anchor {anchor}", f'text {x:.1f},{y:.1f} "{words}"', "pop graphic-context"]

    def save(self, path, scratch):
        mvg = os.path.join(scratch, os.path.basename(path) + ".mvg")
        with open(mvg, "w") as f:
            f.write(f"viewbox 0 0 {self.width} {self.height}\nfill white\n"
                    f"rectangle 0,0 {self.width},{self.height}\n" + "\n".join(self.cmd) + "\n")
        subprocess.run(["magick", "mvg:" + mvg, "-colors", "64", "-strip", "PNG8:" + path], check=True)


class Panel:
    """Axes in a box of the canvas: x0..x1, y0..y1 in data; left, top, w, h in pixels."""

    def __init__(self, c, left, top, w, h, xr, yr, xlabel, ylabel, xticks, yticks):
        self.c, self.left, self.top, self.w, self.h, self.xr, self.yr = c, left, top, w, h, xr, yr
        c.line([(left, top), (left, top + h), (left + w, top + h)], GREY)
        for v in yticks:
            y = self.y(v)
            c.line([(left, y), (left + w, y)], "#e4e4e4")
            c.text(left - 6, y + 4, f"{v:g}", 10, "end")
        for v in xticks:
            x = self.x(v)
            c.line([(x, top), (x, top + h)], "#e4e4e4")
            c.text(x, top + h + 14, f"{v:g}", 10, "middle")
        c.text(left + w / 2, top + h + 30, xlabel, 11, "middle")
        c.text(left, top - 8, ylabel, 11)

    def x(self, v):
        return self.left + (v - self.xr[0]) / (self.xr[1] - self.xr[0]) * self.w

    def y(self, v):
        return self.top + self.h - (v - self.yr[0]) / (self.yr[1] - self.yr[0]) * self.h


def figures(folder):
    out = {}
    for line in open(os.path.join(folder, "run.log")):
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            try:
                out[parts[0]] = float(parts[2])
            except ValueError:
                pass
    return out


def wrdata(path, columns):
    rows = [list(map(float, l.split())) for l in open(path) if l.strip()]
    return [r[0] for r in rows], [[r[2 * k + 1] for r in rows] for k in range(columns)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--commit", required=True)
    a = ap.parse_args()

    def folder(name, corner):
        return os.path.join(a.run, name, "spec", "por", corner)

    points = [("tt", "tt", "tt 25 C"), ("ss_cold", "ss_cold", "ss 0 C"), ("ff_hot", "ff_hot", "ff 105 C"),
              ("ss105", "ss_cold_temp_105.0", "ss 105 C"), ("ff0", "ff_hot_temp_0.0", "ff 0 C")]
    c = Canvas(640, 360)
    p = Panel(c, 70, 40, 540, 260, (-0.5, 5.5), (0.75, 1.02), "", "VDD at PORN's edge (V)",
              [], [0.75, 0.8, 0.85, 0.9, 0.95, 1.0])
    for v in (0.8, 1.0):
        c.line([(p.x(-0.5), p.y(v)), (p.x(5.5), p.y(v))], RED, 1.2)
    for k, (name, corner, text) in enumerate(points):
        f = figures(folder(name, corner))
        c.dot(p.x(k), p.y(f["release_v"]), BLUE, 4)
        c.dot(p.x(k), p.y(f["fall_v"]), ORANGE, 4)
        c.text(p.x(k), p.y(0.75) + 16, text, 10, "middle")
    samples = [figures(d) for d in sorted(glob.glob(os.path.join(a.run, "mc", "spec", "por", "tt_sample_*")))]
    for s in samples:
        c.dot(p.x(5) - 6, p.y(s["release_v"]), BLUE, 2)
        c.dot(p.x(5) + 6, p.y(s["fall_v"]), ORANGE, 2)
    c.text(p.x(5), p.y(0.75) + 16, f"tt, {len(samples)} samples", 10, "middle")
    c.text(640 - 30, 24, "rising (release)", 10, "end", BLUE)
    c.text(640 - 140, 24, "falling", 10, "end", ORANGE)
    c.text(70, 352, f"benches/por.sp, schematic, commit {a.commit}; red: the 0.8 to 1.0 V window", 9, colour=GREY)
    c.save(os.path.join(NOTES, "por-levels.png"), a.run)

    c = Canvas(640, 520)
    t, (vdd, porn) = wrdata(os.path.join(folder("tt", "tt"), "por_slow.txt"), 2)
    p = Panel(c, 70, 40, 540, 180, (0, 4), (0, 1.3), "time (ms)", "slow ramp and dip, tt: VDD (grey), PORN (blue)",
              [0, 1, 2, 3, 4], [0, 0.4, 0.8, 1.2])
    c.line([(p.x(x * 1e3), p.y(v)) for x, v in zip(t, vdd)], GREY, 1.2)
    c.line([(p.x(x * 1e3), p.y(v)) for x, v in zip(t, porn)], BLUE, 1.4)
    p = Panel(c, 70, 290, 540, 180, (0, 8), (0, 1.4), "time (us)", "1 us ramp: PORN at tt (blue), ss_cold (orange), ff_hot (red); VDD grey",
              [0, 1, 2, 3, 4, 5, 6, 7, 8], [0, 0.4, 0.8, 1.2])
    for corner, colour in (("tt", BLUE), ("ss_cold", ORANGE), ("ff_hot", RED)):
        t, (vdd, porn, _, _) = wrdata(os.path.join(folder(corner, corner), "por_fast.txt"), 4)
        keep = [k for k, x in enumerate(t) if x <= 8e-6]
        c.line([(p.x(t[k] * 1e6), p.y(vdd[k])) for k in keep], GREY, 1.0)
        c.line([(p.x(t[k] * 1e6), p.y(porn[k])) for k in keep], colour, 1.4)
    c.text(70, 512, f"benches/por.sp, schematic, commit {a.commit}", 9, colour=GREY)
    c.save(os.path.join(NOTES, "por-waveforms.png"), a.run)


if __name__ == "__main__":
    main()
