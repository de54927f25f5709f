"""Records made with the fitted model: the committed typical parameters, the gain table, the two-tone and HD3.

Each reads the run folder that make model leaves in build/model/CORNER, with
the corner's header, the compiled model and its parameter include, and runs
the model decks there at every code.
"""

import argparse
import math
import os
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import model_fit, spectrum, wave
from .benches import nominal_db
from .cli import MeasurementError
from .loop_run import ROOT, STDCELLS, RunError, ngspice
from .model_bench import compose, printed
from .raw import RawError
from .rst import number, table

CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
CODE_NAMES = ["L0", "L1", "L2", "L3", "H0", "H1", "H2", "H3"]
AC_DECK = ROOT / "benches" / "model_ac.sp"
TWO_TONE_DECK = ROOT / "benches" / "model_two_tone.sp"
HD3_DECK = ROOT / "benches" / "model_hd3.sp"
TRANSISTOR_DECK = ROOT / "benches" / "ac.sp"
TONES = (9e6, 11e6)
PRODUCTS = (7e6, 13e6)
SPACING = 1e6
SETTLE = 1e-6
PERIODS = 8
OUTPUT_VPPD = 0.4
HD3_CODE = 7

# the transistors' third harmonic at H3 (hd3_dbc of the hd3 bench on the extracted core), as printed by
# signoff sim signoff/frivga.toml hd3 --corner CORNER --at code=7
TRANSISTOR_HD3 = {"tt": -80.387, "ss": -75.99, "ff": -76.959}

# the same with the Cc_H switch fingers of the extracted core replaced by fixed resistors, from an edited
# copy of the hd3 run folder that no project command remakes
FIXED_SWITCH_HD3 = {"tt": -81.461, "ss": -82.485, "ff": -77.329}


def run_folder(corner, out=ROOT / "build" / "model"):
    found = sorted((Path(out) / corner / "spec" / "model").glob(f"{CORNERS[corner]}_code_*/frivga.params"))
    if len(found) != 1:
        raise MeasurementError(f"{Path(out) / corner}: {len(found)} fitted runs of the model bench, not one; run make model CORNER={corner}")
    folder = found[0].parent
    for name in ("header.spice", "frivga.osdi", "frivga_model.inc"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder}: no {name}")
    return folder


def spice_init(source):
    """The start-up file that signoff wrote beside the run, which loads the kit's compiled devices."""
    folder = source.parents[2] / "spice"
    if not (folder / ".spiceinit").is_file():
        raise MeasurementError(f"{folder}: no .spiceinit; run make model again")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def simulate(deck, source, folder, params, transistors=False):
    """One deck at the corner of the source run folder, in a folder of its own: the model's, or with transistors
    the cells that signoff wrote for the run."""
    spice_init(source)
    folder.mkdir(parents=True, exist_ok=True)
    cells = [ROOT / "cells" / "frivga_ctrl.sp", os.path.expandvars(STDCELLS)]
    if transistors:
        cells = [source / "cells.spice", ROOT / "cells" / "frivga.sp"] + cells
    else:
        for name in ("frivga.osdi", "frivga_model.inc"):
            shutil.copy(source / name, folder / name)
    text = compose(deck, source / "header.spice", cells, params)
    path = folder / deck.name
    ngspice(text, path)
    return path.with_suffix(".log").read_text()


# two-tone read

def two_tone(time, values, tones=TONES, products=PRODUCTS, spacing=SPACING, start=SETTLE, periods=PERIODS):
    """Peak amplitudes of the tones and the third-order products over whole periods of the spacing.

    Every frequency is a multiple of the spacing, so the tones and products are
    harmonics of it and each falls on a bin of the read.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0) or time.size != values.size or not np.all(np.isfinite(values)):
        raise MeasurementError("the record is empty, garbled or its time does not rise")
    orders = [round(frequency / spacing) for frequency in tones + products]
    for frequency, order in zip(tones + products, orders):
        if abs(frequency / spacing - order) > 1e-9:
            raise MeasurementError(f"{frequency:g} Hz is not a multiple of the spacing {spacing:g} Hz")

    record = SimpleNamespace(scale=time, source="the two-tone record")
    amplitude = dict(zip(tones + products, wave.tones(record, values, spacing, start, periods, orders)))
    fundamental = max(amplitude[frequency] for frequency in tones)
    if fundamental <= 0:
        raise MeasurementError("no tone in the record")
    third = max(amplitude[frequency] for frequency in products)
    return amplitude, 20 * math.log10(max(third, 1e-300) / fundamental)


def model_hd3(corner):
    """The model's third harmonic at H3 with the hd3 bench's tone, read as the hd3 bench reads it."""
    source = run_folder(corner)
    where = source / "records" / "hd3"
    simulate(HD3_DECK, source, where, {"code": HD3_CODE})
    lines = spectrum.measure([str(where / "model_hd3.raw"), "--freq", "10e6", "--from", "300e-9", "--periods", "8",
                              "--harmonic", "3"])
    return printed("\n".join(lines), "hd3_dbc", where)


# records

def params(arguments):
    source = run_folder(arguments.corner) / "frivga.params"
    values = model_fit.read_params(source)
    first = f"generated by make model-params (python3 -m frivga.model_records params) from the model bench at {CORNERS[arguments.corner]}"
    model_fit.write_params(values, arguments.out, first)
    return [f"{arguments.out}: {len(values)} parameters"]


def gain_table(arguments):
    lines = []
    for corner in arguments.corner:
        source = run_folder(corner)
        for code in range(8):
            where = source / "records" / f"gain_code_{code}"
            log = simulate(AC_DECK, source, where, {"code": code})
            gain = printed(log, "gain_1mhz", where)
            bandwidth = printed(log, "bw_mhz", where)
            check = source / "records" / f"transistor_code_{code}"
            transistor = printed(simulate(TRANSISTOR_DECK, source, check, {"code": code}, transistors=True), "bw_mhz", check)
            lines.append([CORNERS[corner], CODE_NAMES[code], number(gain), number(gain - nominal_db(code), 3),
                          number(printed(log, "peaking_db", where), 3), number(bandwidth), number(transistor),
                          number(100 * (bandwidth - transistor) / transistor, 3)])
    header = ["Corner", "Code", "Gain at 1 MHz (dB)", "Error (dB)", "Peaking (dB)", "Bandwidth (MHz)",
              "Transistors (MHz)", "Difference (%)"]
    command = "make gain-table (python3 -m frivga.model_records gain-table " + " ".join(f"--corner {c}" for c in arguments.corner) + ")"
    names = [CORNERS[corner] for corner in arguments.corner]
    corners = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    text = (f".. Generated by {command} from the model benches in build/model.\n\n"
            "Model gain table\n================\n\n"
            "The Verilog-A model model/frivga.va is fitted from block simulations at each corner by the model bench "
            f"(make model CORNER=...), here at {corners}. Each code is then simulated through the model in the fixture of "
            "the ac bench: 50 ohm a side from the source EMF, 0.5 pF a side, vocm from 1 kohm, and the code pins through "
            "the control netlist. The gain is read at 1 MHz, the bandwidth where the gain falls 3 dB below it, and the "
            "peaking is the highest gain less the gain at 1 MHz. The error is against the code's nominal gain. The "
            "transistor column is the ac bench (benches/ac.sp) at the same corner and code, on the cells that the model "
            "bench simulated, with the core extracted from its layout.\n\n"
            "The OTA of each range is fitted up to twice the loop crossover of its lowest-gain code (H0, L0), which "
            "crosses over highest, with a dominant pole, a zero and the non-dominant pole pair. The pair's input "
            "admittance at the summing node holds its Miller share and the conductance that rises above 100 MHz "
            "(doc/notes/model_fit.rst).\n\n"
            + table(header, lines))
    Path(arguments.doc).write_text(text)
    return [f"{arguments.doc}: {len(lines)} rows"]


def two_tone_table(arguments):
    """IM3 at every code at the first corner, and HD3 at H3 at every corner given."""
    corner = arguments.corner[0]
    source = run_folder(corner)
    lines = []
    for code in range(8):
        # each side's share of one tone, set for a quarter of the output's peak-to-peak
        tone = OUTPUT_VPPD / 4 / 10 ** (nominal_db(code) / 20) / 2
        where = source / "records" / f"two_tone_code_{code}"
        simulate(TWO_TONE_DECK, source, where, {"code": code, "tone": f"{tone:.6g}"})
        plot = wave.transient(where / "model_two_tone.raw")
        amplitude, im3 = two_tone(plot.scale, wave.signal(plot, "outp-outn"))
        lines.append([CODE_NAMES[code], number(2 * tone * 1e3, 4), number(1e3 * amplitude[TONES[0]], 4),
                      number(1e3 * amplitude[TONES[1]], 4), number(im3, 3)])
    header = ["Code", "Input per tone (mVpd)", "9 MHz out (mVpd)", "11 MHz out (mVpd)", "IM3 (dBc)"]
    harmonics = []
    for name in arguments.corner:
        model = model_hd3(name)
        harmonics.append([CORNERS[name], number(model, 3), number(TRANSISTOR_HD3[name], 3),
                          number(model - TRANSISTOR_HD3[name], 2), number(FIXED_SWITCH_HD3[name], 3)])
    corners = " ".join(f"--corner {name}" for name in arguments.corner)
    command = f"make two-tone (python3 -m frivga.model_records two-tone {corners})"
    text = (f".. Generated by {command} from the model benches in build/model.\n\n"
            "Model two-tone distortion\n=========================\n\n"
            f"The model fitted at {CORNERS[corner]} is driven at every code with two tones at 9 and 11 MHz of equal size, "
            "each set for 100 mV peak differential at the output, so the two together reach 400 mVppd. The source, load "
            "and vocm are those of the ac bench, and the control lines are held at the rails of the code, as the control "
            "netlist holds them. The transient runs for 9 us with steps of 0.2 ns, and the "
            f"differential output is read over the last {PERIODS} us, eight whole periods of the 1 MHz spacing, so every "
            "tone and product falls on a bin of the read. IM3 is the larger product at 7 or 13 MHz against the larger "
            "tone.\n\n"
            "The model's distortion is fitted at each corner by the model bench from a slow ramp on the core's pair "
            "gates (benches/blocks/core_dc.sp), with the closed-loop operating point and the ladder loads of the "
            "core's AC run. The swing per side at the ramp's ends sets headroom_high and headroom_low, the outputs "
            "against the first stage's output set the knee of the limit, and the first stage's output against the "
            "pair input sets k3_first. The limited swing is what the model's Miller integrator charges, so above "
            "the dominant pole the output stage's curvature is held back by the local loop, as it is in the core.\n\n"
            + table(header, lines)
            + "\nThird harmonic at H3\n--------------------\n\n"
            "The model is driven with the stimulus of the hd3 bench (benches/model_hd3.sp, a 10 MHz tone for 400 mVppd "
            "at the output, read over 8 periods from 300 ns), fitted at each corner. The transistor column is "
            "hd3_dbc of ``signoff sim signoff/frivga.toml hd3 --corner CORNER --at code=7`` on the extracted core.\n\n"
            "The static curve of the core is matched, and its third-order term lies almost wholly in the output "
            "stage (about 6200 per V squared of pair input at tt, against 160 in the first stage). With the same "
            "deck and the tone at 1 MHz (tran 0.5 ns to 8.6 us, read over 8 periods from 0.6 us) the transistors "
            "read -85.0 dBc at tt and the model -84.6 dBc. At 10 MHz the model reads 2.5 dB lower still, because "
            "above the dominant pole its Miller integrator holds back the output stage's curvature as fast as the "
            "loop gain falls, while the transistors read 4.6 dB higher at tt. That distortion grows with frequency "
            "and the model cannot hold it.\n\n"
            "Part of it is the Cc_H switches, whose on-resistance moves with the output (one finger, w=10u l=1u with "
            "its gate at 1.2 V, rises from 497 to 631 ohm at tt and from 440 to 590 ohm at ss_cold as its channel "
            "moves from 0.40 to 0.50 V). With the 16 fingers of the two switches replaced by fixed resistors of "
            "their on-resistance at 0.45 V (555 ohm at tt, 503 ohm at ss_cold and 649 ohm at ff_hot), in a copy "
            "of the hd3 bench's run folder, the transistors read as in the last column. The switches carry 6.5 dB at "
            "ss_cold, 1.1 dB at tt and none at ff_hot. The 6 to 8 dB that remain are not separated by a block run "
            "here. The model holds the switch and the nulling resistor as one fixed zero.\n\n"
            "With the limit placed after the OTA's poles instead of inside the integrator, as in the first model, "
            "the same fit reads -65.9 dBc at tt, -65.8 dBc at ss_cold and -63.8 dBc at ff_hot at 10 MHz, and "
            "-81.2 dBc at tt at 1 MHz, so that placement reads 10 to 15 dB above the transistors at 10 MHz and "
            "3.8 dB above them at 1 MHz.\n\n"
            "The runs at 1 MHz, with fixed switches and with the limit after the poles were each made once on edited "
            "copies of the decks and run folders. Their figures are typed into frivga/model_records.py, and make "
            "two-tone does not remake them. The transistor column is typed in from the hd3 runs named above.\n\n"
            + table(["Corner", "Model HD3 (dBc)", "Transistors HD3 (dBc)", "Difference (dB)",
                     "Transistors, fixed Cc_H switches (dBc)"], harmonics))
    Path(arguments.doc).write_text(text)
    return [f"{arguments.doc}: {len(lines)} rows"]


def hd3(arguments):
    return [f"{CORNERS[corner]}: hd3_dbc = {model_hd3(corner):.6g}" for corner in arguments.corner]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frivga.model_records", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("params")
    one.add_argument("--corner", choices=CORNERS, required=True)
    one.add_argument("--out", required=True)
    one.set_defaults(action=params)
    one = commands.add_parser("hd3")
    one.add_argument("--corner", choices=CORNERS, action="append", required=True)
    one.set_defaults(action=hd3)
    for name, action in (("gain-table", gain_table), ("two-tone", two_tone_table)):
        command = commands.add_parser(name)
        command.add_argument("--corner", choices=CORNERS, action="append", required=True)
        command.add_argument("--doc", required=True)
        command.set_defaults(action=action)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.action(arguments)
    except (MeasurementError, RunError, RawError) as error:
        print(f"python -m frivga.model_records: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
