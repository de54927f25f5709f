import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BIAS_DECK = ROOT / "benches" / "blocks" / "bias.sp"
CORE_DECK = ROOT / "benches" / "blocks" / "core_op.sp"

KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# drain voltages that put a device deep in saturation or in triode, gates at 0.7 V of overdrive
SATURATED = 0.8
TRIODE = 0.02

NMOS = ("xn1", "xnc2", "xn2", "xmt")
PMOS = ("xp1", "xmg")


def margin_block(deck):
    text = deck.read_text()
    start = text.index("let sat_margin_mv = 1e3")
    end = text.index("\nend\n", text.index("print sat_margin_mv", start)) + len("\nend\n")
    return text[start:end]


def normalized(block):
    block = re.sub(r"(?m)^foreach device .*$", "foreach device LIST", block)
    return block.replace("@n.xdut.", "@n.").replace("xdut.$sat_device", "$sat_device")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    for part in (KIT_MODELS, KIT_SPICEINIT):
        if not (Path(root) / part).is_file():
            pytest.fail(f"{part} is missing under PDK_ROOT={root}")
    return Path(root)


def run_block(tmp_path, drains, leave_out=()):
    """The bias deck's margin block on a stand-in cell whose devices have the given drain voltages (vsd for the pmos)."""
    root = pdk_root()
    ngspice = shutil.which("ngspice")
    if not ngspice:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text((root / KIT_SPICEINIT).read_text() + "\nset num_threads=1\n")

    lines = ["* saturation margin block on a stand-in cell", f".lib {root / KIT_MODELS} mos_tt",
             ".subckt cell vdd", "Vg g 0 0.7", "Vgp gp 0 0.5"]
    for name in NMOS:
        if name not in leave_out:
            lines += [f"V{name} d{name} 0 {drains[name]}",
                      f"{name} d{name} g 0 0 sg13_lv_nmos w=2u l=1u ng=1"]
    for name in PMOS:
        if name not in leave_out:
            lines += [f"V{name} d{name} 0 {1.2 - drains[name]}",
                      f"{name} d{name} gp vdd vdd sg13_lv_pmos w=4u l=1u ng=1"]
    lines += [".ends cell", "Vdd vdd 0 1.2", "Xbias vdd cell", ".control", "op"]
    lines += [margin_block(BIAS_DECK)]
    lines += [f"print @n.xbias.{name}.nsg13_lv_nmos[vdss]" for name in NMOS if name not in leave_out]
    lines += [f"print @n.xbias.{name}.nsg13_lv_pmos[vdss]" for name in PMOS if name not in leave_out]
    lines += [".endc", ".end"]
    deck = tmp_path / "margin.sp"
    deck.write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, PDK="ihp-sg13g2", HOME=str(tmp_path))
    try:
        run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=environment,
                             capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice timed out")
    log = run.stdout + run.stderr
    figures = dict(re.findall(r"(?m)^(\S+) = (\S+)$", run.stdout))
    device = re.search(r"(?m)^least saturation margin in (\S+)$", run.stdout)
    return log, figures, device[1] if device else None


def drains_with(triode):
    drains = dict.fromkeys(NMOS + PMOS, SATURATED)
    drains[triode] = TRIODE
    return drains


def test_core_op_reads_the_margin_as_the_bias_bench():
    assert normalized(margin_block(CORE_DECK)) == normalized(margin_block(BIAS_DECK))


@pytest.mark.parametrize("triode", ["xn1", "xn2", "xmt", "xp1", "xmg"])
def test_device_in_triode_is_named_with_its_margin(tmp_path, triode):
    _, figures, device = run_block(tmp_path, drains_with(triode))
    kind = "pmos" if triode in PMOS else "nmos"
    vdsat = float(figures[f"@n.xbias.{triode}.nsg13_lv_{kind}[vdss]"])
    assert device == f"xbias.{triode}"
    assert float(figures["sat_margin_mv"]) == pytest.approx((TRIODE - vdsat) * 1e3, abs=0.5)
    assert float(figures["sat_margin_mv"]) < -50


def test_saturated_devices_read_positive(tmp_path):
    _, figures, device = run_block(tmp_path, dict.fromkeys(NMOS + PMOS, SATURATED))
    assert device is not None
    assert 300 < float(figures["sat_margin_mv"]) < SATURATED * 1e3


def test_missing_device_voids_the_figure(tmp_path):
    log, figures, device = run_block(tmp_path, drains_with("xn1"), leave_out=("xnc2",))
    assert "sat_margin_mv" not in figures and device is None
    assert re.search(r"(?m)^error: saturation margin read from 5 of 6 devices$", log)
