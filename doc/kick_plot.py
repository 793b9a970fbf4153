# ------------------------------------------------------------
# kick_plot.py   the latch's kick on the preamplifier's outputs
# ------------------------------------------------------------
# usage: python3 doc/kick_plot.py --run build/kick --commit abc1234 --date 2026-12-26
#
# Draws the waveforms that benches/kick.sp writes into its run folders
# (signoff sim signoff/efuse.toml kick --corner C --out RUN/C) into
# notes/latch-kick-second-stage.png: OUTP - OUTN for inputs 2 mV either side
# of the flip point, with the latch clock running and held low, and LCLK
# below. It draws and computes nothing else; the figures are the deck's.

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import Unusable
from plots import BLUE, GREY, RED, Canvas, Panel, read_wrdata

# wrdata columns of benches/kick.sp, in its order
VECTORS = ["vod", "vcm", "vlat", "lclk", "vin"]
START, STOP = 15.0, 29.5          # ns from the discharge's release


def load(run, corner):
    folder = os.path.join(run, corner, "spec", "kick", corner)
    traces = {}
    for side in ("plus", "minus"):
        for mode in ("", "_held"):
            path = os.path.join(folder, f"kick_{side}{mode}.txt")
            if not os.path.exists(path):
                raise Unusable(f"no waveform {path}: run signoff sim signoff/efuse.toml kick --corner {corner}")
            columns = read_wrdata(path, len(VECTORS))
            traces[side + mode] = {"t": columns[0], **{name: columns[index + 1]
                                                      for index, name in enumerate(VECTORS)}}
    return traces


def draw(runs, path, caption):
    canvas = Canvas(900, 420)
    width = 360
    for index, (corner, traces) in enumerate(runs):
        left = 80 + index * (width + 80)
        window = [value * 1e3 for trace in traces.values()
                  for moment, value in zip(trace["t"], trace["vod"]) if START <= moment <= STOP]
        high = max(abs(value) for value in window) * 1.15
        upper = Panel(canvas, left, 50, width, 220, (START, STOP), (-high, high))
        upper.frame(y_label="OUTP - OUTN, mV", title=corner, x_ticks=False)
        for name, trace in traces.items():
            colour = BLUE if name.startswith("plus") else RED
            dash = (5, 4) if name.endswith("_held") else None
            canvas.line([(upper.x(moment), upper.y(1e3 * value))
                         for moment, value in zip(trace["t"], trace["vod"]) if START <= moment <= STOP],
                        colour, 1.5, dash)
        rail = max(traces["plus"]["lclk"])
        lower = Panel(canvas, left, 290, width, 50, (START, STOP), (-0.1 * rail, 1.1 * rail))
        lower.frame(x_label="time from the discharge's release, ns", y_ticks=False)
        canvas.text(left - 6, 320, "LCLK", 10, "end")
        canvas.line([(lower.x(moment), lower.y(value)) for moment, value
                     in zip(traces["plus"]["t"], traces["plus"]["lclk"]) if START <= moment <= STOP], GREY, 1.3)
    canvas.text(80, 392, "blue: input 2 mV above the flip point, red: 2 mV below; solid: latch clock running, "
                "dashed: held low", 10)
    canvas.text(80, 410, caption, 10, colour="#444444")
    canvas.save(path)


def main(argv):
    parser = argparse.ArgumentParser(description="the latch's kick on the preamplifier's outputs")
    parser.add_argument("--run", default="build/kick")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_hot"])
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--output", default="notes/latch-kick-second-stage.png")
    args = parser.parse_args(argv)
    try:
        runs = [(corner, load(args.run, corner)) for corner in args.corners]
        draw(runs, args.output, f"benches/kick.sp at commit {args.commit}, {args.date}, extracted core, "
             "nominal sample, 2 kohm tap; drawn by doc/kick_plot.py")
    except Unusable as error:
        print(f"kick_plot: {error}", file=sys.stderr)
        return 1
    print(f"kick_plot: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
