"""Draws the datasheet's curves from the raw files of signoff sim runs.

Generated files: doc/img/closed_loop_gain.png, doc/img/wakeup.png,
doc/img/loop_gain_h0.png and doc/img/loop_gain_h3.png, written by `make plots`
from the runs it names, all on the extracted core.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import loop, raw
from .cli import MeasurementError

RUNS = Path("build/signoff")
BAND = (1e5, 1e10)


def closed_loop_gain(figure, folder):
    axes = figure.subplots()
    for code in range(8):
        plot = next(plot for plot in raw.read(folder / f"tt_code_{code}.0" / "ac.raw") if plot.scale_name == "frequency")
        frequency = np.real(plot.scale)
        gain = 20 * np.log10(np.abs(plot.vector("outp") - plot.vector("outn")))
        axes.semilogx(frequency, gain, label=("L" if code < 4 else "H") + str(code % 4))
    axes.set(xlim=(1e5, 1e10), ylim=(-30, 25), xlabel="frequency (Hz)", ylabel="gain (dB)",
             title="closed-loop gain at tt, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=2, fontsize=8)


def wakeup(figure, folder):
    axes = figure.subplots()
    plot = next(plot for plot in raw.read(folder / "tt_code_7.0" / "wakeup.raw") if plot.scale_name == "time")
    time = plot.scale * 1e9
    outp, outn = plot.vector("outp"), plot.vector("outn")
    axes.plot(time, outp - outn, label="outp - outn")
    axes.plot(time, (outp + outn) / 2, label="(outp + outn)/2")
    axes.axvline(100, color="grey", linestyle=":", label="pd released")
    axes.set(xlim=(50, 400), xlabel="time (ns)", ylabel="voltage (V)", title="wake-up at tt, H3, extracted core")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)


def loop_gain(figure, folder, code):
    low, high = BAND
    path = folder / f"tt_code_{code}.0" / "loop0.raw"
    sweep = loop.load(path, low, high)
    crossings = loop.gain_crossings(sweep, low, high)
    if not crossings:
        raise MeasurementError(f"{path}: |T| never crosses 0 dB between {low:g} and {high:g} Hz")
    worst = min(crossings, key=lambda crossing: (crossing.margin_deg, crossing.frequency))
    phase_crossings = loop.phase_crossings(sweep, low, high)

    magnitude, phase = figure.subplots(2, 1, sharex=True)
    magnitude.semilogx(sweep.frequency, sweep.gain_db, color="C0")
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set(xlim=BAND, ylim=(-60, 60), ylabel="|T| (dB)",
                  title=f"differential loop gain at tt, H{code - 4}, 0 V DC output, extracted core")
    phase.semilogx(sweep.frequency, sweep.phase_deg, color="C1")
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set(ylim=(-270, 0), yticks=range(-270, 1, 45), xlabel="frequency (Hz)", ylabel="phase of T (deg)")

    # crossover and phase margin
    for axes in (magnitude, phase):
        axes.axvline(worst.frequency, color="C3", linestyle="--", linewidth=0.8)
        axes.grid(True, which="both", alpha=0.3)
    magnitude.plot(worst.frequency, 0, "o", color="C3")
    phase.annotate("", (worst.frequency, -180), (worst.frequency, worst.phase_deg),
                   arrowprops={"arrowstyle": "<->", "color": "C3"})
    text = f"crossover {worst.frequency / 1e6:.1f} MHz\nphase margin {worst.margin_deg:.1f} deg"
    if phase_crossings:
        weakest = min(phase_crossings, key=lambda item: (item.margin_db, item.frequency))
        magnitude.plot(weakest.frequency, weakest.gain_db, "s", color="C2")
        phase.axvline(weakest.frequency, color="C2", linestyle=":", linewidth=0.8)
        magnitude.annotate("", (weakest.frequency, 0), (weakest.frequency, weakest.gain_db),
                           arrowprops={"arrowstyle": "<->", "color": "C2"})
        text += f"\ngain margin {weakest.margin_db:.1f} dB at {weakest.frequency / 1e6:.0f} MHz"
    else:
        text += "\nno -180 deg crossing below 10 GHz"
    magnitude.text(0.02, 0.05, text, transform=magnitude.transAxes, fontsize=8, va="bottom",
                   bbox={"facecolor": "white", "edgecolor": "grey", "alpha": 0.9})
    phase.text(worst.frequency * 1.15, (worst.phase_deg - 180) / 2, f"{worst.margin_deg:.1f} deg",
               color="C3", fontsize=8, va="center")


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    parser = argparse.ArgumentParser(prog="python -m frivga.plots", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, folder, size in (
            ("closed_loop_gain", closed_loop_gain, RUNS / "frivga.sim.ac" / "spec" / "ac", (6, 3.6)),
            ("wakeup", wakeup, RUNS / "frivga.sim.wakeup" / "spec" / "wakeup", (6, 3.6)),
            ("loop_gain_h0", lambda figure, folder: loop_gain(figure, folder, 4), RUNS / "frivga.sim.loop_dm" / "spec" / "loop_dm", (6, 5)),
            ("loop_gain_h3", lambda figure, folder: loop_gain(figure, folder, 7), RUNS / "frivga.sim.loop_dm" / "spec" / "loop_dm", (6, 5))):
        figure = pyplot.figure(figsize=size, dpi=100, layout="constrained")
        try:
            draw(figure, folder)
        except (OSError, StopIteration, raw.RawError, MeasurementError) as error:
            sys.exit(f"plots: {name} needs its run in {folder}: {error}")
        figure.savefig(out / f"{name}.png", metadata={"Description": "generated by frivga/plots.py through make plots"})
        pyplot.close(figure)


if __name__ == "__main__":
    main()
