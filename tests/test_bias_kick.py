import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIAS_DECK = ROOT / "benches" / "blocks" / "bias.sp"

KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

RELEASE = 100e-9
ASSERT = 300e-9


def kick_block():
    text = BIAS_DECK.read_text()
    start = text.index("set kick_measured")
    end = text.index("\nend\n", text.index("print kick_end_ua", start)) + len("\nend\n")
    return text[start:end]


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:g}n {value:g}" for t, value in points) + ")"


def run_block(tmp_path, kick, load, k_node, load_name="v(loadv)"):
    """The bias deck's kick block on piecewise-linear stand-ins for the kick current, the load current and k."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_SPICEINIT).is_file():
        pytest.fail(f"{KIT_SPICEINIT} is missing under PDK_ROOT={root}")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text((Path(root) / KIT_SPICEINIT).read_text() + "\nset num_threads=1\n")

    lines = ["* kick block on known waveforms", f".csparam tassert={ASSERT:g}",
             f"Vkick kickv 0 {pwl(kick)}", f"Vload loadv 0 {pwl(load)}", f"Vk knode 0 {pwl(k_node)}",
             ".control", "tran 0.01n 400n", f"let trel = {RELEASE:g}", "let kick = v(kickv)",
             f"let load = {load_name}", "let k_node = v(knode)", kick_block(), ".endc", ".end"]
    deck = tmp_path / "kick.sp"
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", HOME=str(tmp_path))
    try:
        run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=environment,
                             capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout)}
    return run.stdout + run.stderr, figures


def burst(start, peak, top_until, zero_at):
    return [(start, 0), (start + 1e-9, peak), (top_until, peak), (zero_at, 0)]


# load current climbing 2 uA per ns from release, so its value names the time it is read
LOAD = [(0, 0), (RELEASE, 0), (ASSERT, 400e-6)]
K_FLAT = [(0, 0.1), (ASSERT, 0.1)]


def load_at(t):
    return (t - RELEASE) * 2e9


def test_kick_end_reads_the_load_where_the_kick_falls_to_two_percent(tmp_path):
    # 100 uA falling linearly from 104 to 110 ns reaches 2 uA at 109.88 ns
    kick = [(0, 0)] + burst(RELEASE, 100e-6, 104e-9, 110e-9) + [(ASSERT, 0)]
    k_node = [(0, 0.2), (RELEASE, 0.2), (105e-9, 0.05), (110e-9, 0.9), (ASSERT, 1.1)]
    _, figures = run_block(tmp_path, kick, LOAD, k_node)
    assert figures["kick_ns"] == pytest.approx(9.88, abs=0.02)
    assert figures["kick_end_ua"] == pytest.approx(load_at(109.88e-9), abs=0.05)
    assert figures["k_min_mv"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("peaks", [(100e-6, 60e-6), (60e-6, 100e-6)])
def test_kick_end_is_the_last_fall_whichever_burst_is_larger(tmp_path, peaks):
    # 2% of the larger peak is 2 uA; the second burst falls from its peak at 125 ns to zero at 131 ns
    first, second = peaks
    kick = [(0, 0)] + burst(RELEASE, first, 104e-9, 110e-9) + burst(120e-9, second, 125e-9, 131e-9) + [(ASSERT, 0)]
    _, figures = run_block(tmp_path, kick, LOAD, K_FLAT)
    crossing = 125e-9 + 6e-9 * (1 - 2e-6 / second)
    assert figures["kick_ns"] == pytest.approx((crossing - RELEASE) * 1e9, abs=0.02)
    assert figures["kick_end_ua"] == pytest.approx(load_at(crossing), abs=0.05)


@pytest.mark.parametrize("dips", [(0.3, -0.02), (-0.02, 0.3)])
def test_k_min_is_the_lower_dip_in_either_order(tmp_path, dips):
    kick = [(0, 0)] + burst(RELEASE, 100e-6, 104e-9, 110e-9) + [(ASSERT, 0)]
    k_node = [(0, 0.6), (RELEASE, 0.6), (110e-9, dips[0]), (120e-9, 0.6), (150e-9, dips[1]), (160e-9, 0.6),
              (ASSERT, 0.6)]
    _, figures = run_block(tmp_path, kick, LOAD, k_node)
    assert figures["k_min_mv"] == pytest.approx(-20, abs=0.5)


def test_dip_before_release_is_not_counted(tmp_path):
    kick = [(0, 0)] + burst(RELEASE, 100e-6, 104e-9, 110e-9) + [(ASSERT, 0)]
    k_node = [(0, 0.6), (50e-9, -0.3), (90e-9, 0.6), (ASSERT, 0.6)]
    _, figures = run_block(tmp_path, kick, LOAD, k_node)
    assert figures["k_min_mv"] == pytest.approx(600, abs=0.5)


def test_kick_that_never_stops_gives_no_figure(tmp_path):
    kick = [(0, 0), (RELEASE, 0), (RELEASE + 1e-9, 100e-6), (ASSERT + 50e-9, 100e-6)]
    log, figures = run_block(tmp_path, kick, LOAD, K_FLAT)
    assert "kick_end_ua" not in figures and "k_min_mv" not in figures
    assert re.search(r"(?m)^error: no value from meas kick_off$", log)


def test_kick_that_never_starts_gives_no_figure(tmp_path):
    log, figures = run_block(tmp_path, [(0, 0), (ASSERT, 0)], LOAD, K_FLAT)
    assert "kick_end_ua" not in figures
    assert re.search(r"(?m)^error: no value from meas", log)


def test_missing_load_current_gives_no_figure(tmp_path):
    kick = [(0, 0)] + burst(RELEASE, 100e-6, 104e-9, 110e-9) + [(ASSERT, 0)]
    log, figures = run_block(tmp_path, kick, LOAD, K_FLAT, load_name="v(nowhere)")
    assert "kick_end_ua" not in figures
    assert re.search(r"(?m)^error: no value from meas load_end$", log)
