"""Draws the outputs of the whole make-sim transient against time, with the code steps marked."""

import argparse
import sys
from pathlib import Path

from . import benches, raw, wave
from .cli import MeasurementError

CODES = ["L0", "L1", "L2", "L3", "H0", "H1", "H2", "H3"]


def draw(figure, path, corner):
    plot = wave.transient(path)
    time = plot.scale * 1e6
    outp, outn = wave.signal(plot, "outp"), wave.signal(plot, "outn")
    top, bottom = figure.subplots(2, 1, sharex=True, height_ratios=[1, 1])

    top.plot(time, outp, linewidth=0.6, label="outp")
    top.plot(time, outn, linewidth=0.6, label="outn")
    top.set(ylabel="output (V)")
    figure.suptitle(f"make sim at {corner}, extracted core: {path}", fontsize=10)
    bottom.plot(time, outp - outn, linewidth=0.6, color="C2", label="outp - outn")
    bottom.set(xlabel="time (us)", ylabel="differential output (V)", xlim=(0, time[-1]))

    # release, code steps and two-tone
    marks = [(benches.RELEASE, "pd released")]
    marks += [(benches.SIM_FIRST + code * benches.SIM_SLOT, name) for code, name in enumerate(CODES) if code]
    marks += [(benches.SIM_TWO_TONE, "two-tone")]
    for axes in (top, bottom):
        for when, _ in marks:
            axes.axvline(when * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="lower left")
    starts = [benches.RELEASE] + [benches.SIM_FIRST + code * benches.SIM_SLOT for code in range(1, 8)] + [benches.SIM_TWO_TONE]
    for (start, stop), name in zip(zip(starts, starts[1:] + [plot.scale[-1]]), CODES + ["two-tone"]):
        top.annotate(name, ((start + stop) / 2 * 1e6, 1.0), xycoords=("data", "axes fraction"),
                     ha="center", va="bottom", fontsize=7)


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    parser = argparse.ArgumentParser(prog="python -m frivga.sim_plot", description=__doc__)
    parser.add_argument("raw", help="sim.raw of a signoff sim run of the sim bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="png file")
    arguments = parser.parse_args(argv)
    figure = pyplot.figure(figsize=(10, 5.5), dpi=100, layout="constrained")
    try:
        draw(figure, Path(arguments.raw), arguments.corner)
    except (OSError, MeasurementError, raw.RawError) as error:
        sys.exit(f"sim_plot: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    pyplot.close(figure)


if __name__ == "__main__":
    main()
