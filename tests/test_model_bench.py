import pytest

from frivga import model_bench
from frivga.cli import MeasurementError
from frivga.loop_run import RunError


def test_printed_reads_one_figure():
    log = "Circuit: x\nbw_mhz = 6.3029e+01\npeaking_db = 1.3e-03\n"
    assert model_bench.printed(log, "bw_mhz", "log") == pytest.approx(63.029)


@pytest.mark.parametrize("log", ["", "bw_mhz = \n", "bw_mhz = fast\n", "bw_mhz = 1\nbw_mhz = 2\n"])
def test_printed_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(MeasurementError):
        model_bench.printed(log, "bw_mhz", "log")


def test_compose_takes_the_corner_and_the_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param vdd=1.2\n.param code=7\n.include ../../cells/frivga.sp\n.include include/fixture.inc\n"
                    ".control\nac dec 10 1 10\n.endc\n.end\n")
    text = model_bench.compose(deck, "header.spice", ["cells.spice"], {"code": 3})
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include header.spice", ".include cells.spice"]
    assert ".param vdd=1.2" not in text and "cells/frivga.sp" not in text
    assert str(model_bench.ROOT / "benches" / "include" / "fixture.inc") in text
    assert lines.index(".param code=3") > lines.index(".param code=7")
    assert lines.index(".param code=3") < lines.index(".control")


def test_compose_fails_without_a_control_block(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nR1 a 0 1k\n.end\n")
    with pytest.raises(RunError):
        model_bench.compose(deck, "header.spice", [], {})


def test_network_cells_adds_only_what_the_netlist_lacks(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt frivga_core vdd vss\n.ends frivga_core\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".SUBCKT frivga_cmfb vdd vss\n.ends\n.subckt frivga_ota2 vdd vss\n.ends\n")
    cells = model_bench.ROOT / "cells"
    assert model_bench.network_cells([extracted]) == [cells / "frivga_cmfb.sp", cells / "frivga_ota2.sp"]
    assert model_bench.network_cells([extracted, schematic]) == []
    assert all(path.is_file() for path in model_bench.network_cells([extracted]))


def test_network_cells_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(RunError):
        model_bench.network_cells([tmp_path / "none.spice"])


def test_model_card_refuses_an_unknown_parameter(tmp_path):
    params = tmp_path / "frivga.params"
    params.write_text("* test\n.param a0_h=200\n.param gain_h=3\n")
    with pytest.raises(MeasurementError, match="gain_h"):
        model_bench.model_card(params)


def test_model_card_names_every_parameter(tmp_path):
    params = tmp_path / "frivga.params"
    params.write_text("* test\n.param a0_h=200\n.param p1_h=2.8e6\n")
    card = model_bench.model_card(params)
    assert ".model frivga_model frivga a0_h={a0_h} p1_h={p1_h}" in card


def test_bench_fails_outside_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main(["--code", "7", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_model_card_reads_the_model_it_is_given(tmp_path):
    model = tmp_path / "amplifier.va"
    model.write_text('module amplifier(a, b);\n(*type="instance"*) parameter real gain = 1;\nendmodule\n')
    params = tmp_path / "fit.params"
    params.write_text(".param gain = 2\n")
    assert ".model frivga_model amplifier gain={gain}" in model_bench.model_card(params, model)
    params.write_text(".param gain = 2\n.param pole = 1e6\n")
    with pytest.raises(MeasurementError, match="pole"):
        model_bench.model_card(params, model)
    params.write_text("* nothing fitted\n")
    with pytest.raises(MeasurementError):
        model_bench.model_card(params, model)
