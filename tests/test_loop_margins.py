import pytest

from frivga import loop_margins
from frivga.cli import MeasurementError


def loop_run(root, bench, point, text):
    folder = root / "spec" / bench / point.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {point}\n.lib models tt\n")
    (folder / "command.log").write_text(text)


def test_gain_margin_or_its_reason(tmp_path):
    loop_run(tmp_path, "loop_dm", "ss_cold code=7.0", "fc_mhz = 61.2\npm_deg = 71.3\ngm_db = 14.257\n")
    loop_run(tmp_path, "loop_cm", "ss_cold code=7.0",
             "fc_mhz = 48.1\npm_deg = 66.2\nphase stays above -180 deg in the band, so there is no gain margin to read\n")
    assert loop_margins.measure([str(tmp_path)]) == [
        "loop_dm ss_cold code=7.0: gain margin 14.26 dB",
        "loop_cm ss_cold code=7.0: phase stays above -180 deg in the band, so there is no gain margin to read",
    ]


def test_log_without_margin_or_reason_fails(tmp_path, capsys):
    loop_run(tmp_path, "loop_dm", "tt code=4.0", "fc_mhz = 61.2\npm_deg = 71.3\ngm_db = 14.257\n")
    loop_run(tmp_path, "loop_cm", "tt code=4.0", "fc_mhz = 48.1\npm_deg = 66.2\n")
    assert loop_margins.main([str(tmp_path)]) == 1
    assert "neither gm_db" in capsys.readouterr().err


def test_missing_run_fails(tmp_path):
    loop_run(tmp_path, "loop_dm", "tt code=4.0", "gm_db = 14.257\n")
    with pytest.raises(MeasurementError, match="no run"):
        loop_margins.measure([str(tmp_path)])
    (tmp_path / "spec" / "loop_cm" / "tt_code_4.0").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="missing"):
        loop_margins.measure([str(tmp_path)])
