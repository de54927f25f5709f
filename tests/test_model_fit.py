import math

import numpy as np
import pytest

import rawfile
from frivga import model_fit, model_records
from frivga.cli import MeasurementError
from frivga.raw import RawError

FREQUENCY = np.logspace(3, 10, 281)


def close(value, expected, tolerance=1e-3):
    return abs(value / expected - 1) < tolerance


# dominant pole, zero and non-dominant pair

@pytest.mark.parametrize("a0, p1, p2, q2, z", [
    (220.0, 2.8e6, 290e6, 0.72, 164e6),
    (187.0, 3.3e6, 400e6, 0.35, 150e6),
    (240.0, 1.2e6, 800e6, 1.5, -1.5e9),
])
def test_ota_fit_is_exact(a0, p1, p2, q2, z):
    response = model_fit.ota(FREQUENCY, a0, p1, p2, q2, z)
    fit = model_fit.fit_ota(FREQUENCY, response, (1e3, 5e9))
    assert close(fit["a0"], a0) and close(fit["p1"], p1) and close(fit["p2"], p2)
    assert close(fit["q2"], q2) and close(fit["z"], z)
    assert fit["rms_db"] < 1e-3 and fit["rms_deg"] < 1e-2


def test_ota_fit_tells_the_pair_from_the_zero():
    response = model_fit.ota(FREQUENCY, 220.0, 2.8e6, 300e6, 0.7, 100e6)
    swapped = model_fit.ota(FREQUENCY, 220.0, 2.8e6, 100e6, 0.7, 300e6)
    fit = model_fit.fit_ota(FREQUENCY, response, (1e3, 1e9))
    other = model_fit.fit_ota(FREQUENCY, swapped, (1e3, 1e9))
    assert close(fit["p2"], 300e6) and close(fit["z"], 100e6)
    assert close(other["p2"], 100e6) and close(other["z"], 300e6)


def test_inverted_response_fails():
    response = -model_fit.ota(FREQUENCY, 220.0, 2.8e6, 300e6, 0.7, 100e6)
    with pytest.raises(model_fit.FitError, match="in phase"):
        model_fit.fit_ota(FREQUENCY, response)


def test_pair_input_is_exact():
    s = 2j * math.pi * FREQUENCY
    shunt, miller, resistance = 350e-15, 770e-15, 75e3
    admittance = s * shunt + s * miller / (1 + s * resistance * miller)
    fit = model_fit.pair_input(FREQUENCY, admittance, (1e3, 70e6), "test")
    assert close(fit["c_in"], shunt) and close(fit["c_miller"], miller) and close(fit["r_miller"], resistance)


def pair_admittance(frequency, shunt=350e-15, miller=770e-15, resistance=75e3, loss=86e-15, r_loss=3.3e3, l_loss=1.17e-6):
    s = 2j * math.pi * np.asarray(frequency)
    return (s * (shunt - loss) + s * miller / (1 + s * resistance * miller)
            + s * loss / (1 + s * r_loss * loss + s**2 * l_loss * loss))


def test_pair_loss_is_exact():
    slow = {"c_in": 350e-15, "c_miller": 770e-15, "r_miller": 75e3}
    fit = model_fit.pair_loss(FREQUENCY, pair_admittance(FREQUENCY), slow, (1e3, 500e6), "test")
    assert close(fit["c_loss"], 86e-15) and close(fit["r_loss"], 3.3e3) and close(fit["l_loss"], 1.17e-6)
    assert close(fit["c_in"], 350e-15 - 86e-15)


def test_pair_loss_needs_a_rising_conductance():
    slow = {"c_in": 350e-15, "c_miller": 770e-15, "r_miller": 75e3}
    with pytest.raises(model_fit.FitError, match="series RL"):
        model_fit.pair_loss(FREQUENCY, pair_admittance(FREQUENCY, loss=0.0), slow, (1e3, 500e6), "test")


# block raw files

def core_raw(path, a0=220.0, p1=2.8e6, p2=290e6, q2=0.72, z=164e6):
    gain = model_fit.ota(FREQUENCY, a0, p1, p2, q2, z)
    admittance = pair_admittance(FREQUENCY)
    vectors = {"v(gate_p)": np.full(FREQUENCY.size, 0.5 + 0j), "v(gate_n)": np.full(FREQUENCY.size, -0.5 + 0j),
               "v(outp)": gain / 2, "v(outn)": -gain / 2, "i(vdrive_p)": -0.5 * admittance,
               "i(vdrive_n)": 0.5 * admittance}
    rawfile.write(path, [rawfile.ac(FREQUENCY, **vectors)])
    return path


def ladder_raw(path, lead=50e-15, shunt=110e-15):
    s = 2j * math.pi * FREQUENCY
    vectors = {}
    for code in range(8):
        tap = code - (code >= 4)
        below = 1000.0 + 900.0 * (6 - tap)
        above = 15e3 - below
        rth = below * above / 15e3
        a, b = above / 15e3, below / 15e3
        admittance = 1 / rth + s * (lead + shunt)
        node_in = 15e3 / (15e3 + 50)
        drives = {1: (node_in, 0.0, 0.0), 2: (50 / (15e3 + 50), 1.0, 0.0), 3: (0.0, 0.0, 1.0)}
        for run, (v_in, v_out, current) in drives.items():
            v_sum = (a * v_in / rth + (b / rth + s * lead) * v_out + current) / admittance
            vectors[f"v(xc{code}.in{run})"] = np.full(FREQUENCY.size, v_in + 0j)
            vectors[f"v(xc{code}.out{run})"] = np.full(FREQUENCY.size, v_out + 0j)
            vectors[f"v(xc{code}.sum{run})"] = v_sum
    rawfile.write(path, [rawfile.ac(FREQUENCY, **vectors)])
    return path


def test_core_raw(tmp_path):
    fit = model_fit.core(core_raw(tmp_path / "core.raw"), (0.1045, 0.2557))
    assert close(fit["a0"], 220.0) and close(fit["p1"], 2.8e6) and close(fit["p2"], 290e6)
    assert close(fit["q2"], 0.72) and close(fit["z"], 164e6)
    assert close(fit["c_in"], 350e-15 - 86e-15, 0.01) and close(fit["c_miller"], 770e-15, 0.01)
    assert close(fit["c_loss"], 86e-15, 0.01) and close(fit["r_loss"], 3.3e3, 0.01) and close(fit["l_loss"], 1.17e-6, 0.01)


def test_ladder_raw(tmp_path):
    codes = model_fit.ladder(ladder_raw(tmp_path / "ladder.raw"))
    top = codes[7]
    assert close(top["a"], 14e3 / 15e3, 1e-6) and close(top["b"], 1e3 / 15e3, 1e-6)
    assert close(top["rth"], 1e3 * 14e3 / 15e3, 1e-6)
    assert close(top["c_lead"], 50e-15) and close(top["c_total"], 160e-15)
    assert close(top["r_ladder"], 15e3, 1e-6)


def test_parameters_from_raw_files(tmp_path):
    bias = tmp_path / "bias.log"
    bias.write_text("settle_ns = 2.5e+01\n")
    values = model_fit.fit(ladder_raw(tmp_path / "ladder.raw"), core_raw(tmp_path / "high.raw"),
                           core_raw(tmp_path / "low.raw", p1=1.2e6), bias, core_dc_raw(tmp_path / "dc.raw"))
    assert close(values["p1_h"], 2.8e6) and close(values["p1_l"], 1.2e6)
    assert close(values["csum_h"], 110e-15 + 350e-15 - values["c_loss_h"], 1e-2)
    assert close(values["p2_h"], 290e6) and close(values["q2_h"], 0.72)
    assert close(values["tau_wake"], 25e-9 / math.log(50))
    assert close(values["knee"], 0.24, 0.02) and close(values["headroom_high"], 0.32, 0.01)
    params = tmp_path / "frivga.params"
    model_fit.write_params(values, params, "test")
    assert model_fit.read_params(params).keys() == values.keys()


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        model_fit.core(tmp_path / "none.raw", (0.1, 0.25))


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        model_fit.ladder(path)


def test_cut_raw_fails(tmp_path):
    path = core_raw(tmp_path / "core.raw")
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawError):
        model_fit.core(path, (0.1, 0.25))


def test_raw_without_the_vectors_fails(tmp_path):
    path = tmp_path / "other.raw"
    rawfile.write(path, [rawfile.ac(FREQUENCY, **{"v(x)": np.ones(FREQUENCY.size, dtype=complex)})])
    with pytest.raises(RawError, match="no vector"):
        model_fit.core(path, (0.1, 0.25))


@pytest.mark.parametrize("text", ["", "settle_ns = nan\n", "settle_ns = fast\n", "settle_ns = 1\nsettle_ns = 2\n"])
def test_garbled_bias_log_fails(tmp_path, text):
    path = tmp_path / "bias.log"
    path.write_text(text)
    with pytest.raises(model_fit.FitError):
        model_fit.bias_settle(path)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    code = model_fit.main(["--ladder", str(tmp_path / "none.raw"), "--core-high", "x", "--core-low", "y",
                           "--bias", "z", "--core-dc", "w", "--out", str(tmp_path / "out.params")])
    assert code == 1
    assert "no such raw file" in capsys.readouterr().err
    assert not (tmp_path / "out.params").exists()


# two-tone read

def two_tone_signal(im3_dbc=-60.0, amplitude=0.1, step=0.2e-9, stop=9e-6):
    time = np.arange(0, stop + step / 2, step)
    product = amplitude * 10 ** (im3_dbc / 20)
    values = (amplitude * (np.sin(2 * math.pi * 9e6 * time) + np.sin(2 * math.pi * 11e6 * time + 0.3))
              + product * np.sin(2 * math.pi * 7e6 * time + 1.0) + 0.5 * product * np.sin(2 * math.pi * 13e6 * time))
    return time, values + 0.45


def test_two_tone_reads_a_known_product():
    amplitude, im3 = model_records.two_tone(*two_tone_signal(-60.0))
    assert abs(im3 + 60.0) < 0.05
    assert abs(amplitude[9e6] - 0.1) < 1e-4 and abs(amplitude[11e6] - 0.1) < 1e-4


def test_two_tone_takes_the_larger_product():
    time, values = two_tone_signal(-100.0)
    values = values + 0.1 * 10 ** (-50 / 20) * np.sin(2 * math.pi * 13e6 * time)
    assert abs(model_records.two_tone(time, values)[1] + 50.0) < 0.05


def test_two_tone_fails_on_a_short_record():
    time, values = two_tone_signal(stop=5e-6)
    with pytest.raises(MeasurementError, match="not inside"):
        model_records.two_tone(time, values)


def test_two_tone_fails_on_a_garbled_record():
    time, values = two_tone_signal()
    with pytest.raises(MeasurementError):
        model_records.two_tone(time[::-1], values)
    values[100] = np.nan
    with pytest.raises(MeasurementError):
        model_records.two_tone(time, values)


def test_response_beyond_three_poles_fails():
    response = 220.0 / ((1 + 1j * FREQUENCY / 2.8e6) * (1 + 1j * FREQUENCY / 50e6) ** 3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ota(FREQUENCY, response, (1e3, 5e9))


# slow ramp on the pair gates

def core_dc_raw(path, high=0.32, low=0.022, knee=0.24, k3=160.0, first_gain=-15.0, second_gain=-14.6, ends=(-0.015, 0.015)):
    """The model's own static curve: a cubic first stage and the knee-shaped limit about 0.45 V on 1.2 V."""
    drive = np.linspace(ends[0], ends[1], 3001)
    cm, supply = 0.45, 1.2
    up, down = supply - high - cm, cm - low

    def limit(x):
        scale = np.where(x > 0, up, down)
        y = x / scale
        return scale * np.tanh(y + knee * y**3)

    w = k3 * drive**2
    first = first_gain * drive * (1 - w / (1 + w**2))
    u = first * second_gain
    outp, outn = cm + limit(0.5 * u), cm + limit(-0.5 * u)
    vectors = {"v(gate_p)": 0.3 + drive / 2, "v(gate_n)": 0.3 - drive / 2, "v(xcore.o1p)": 0.53 + first / 2,
               "v(xcore.o1n)": 0.53 - first / 2, "v(outp)": outp, "v(outn)": outn,
               "v(vocm)": np.full(drive.size, cm), "v(vdd)": np.full(drive.size, supply)}
    rawfile.write(path, [rawfile.transient(np.linspace(1e-6, 9e-6, drive.size), **vectors)])
    return path


def test_core_dc_is_exact(tmp_path):
    fit = model_fit.core_dc(core_dc_raw(tmp_path / "dc.raw"))
    assert close(fit["headroom_high"], 0.32, 0.01) and close(fit["headroom_low"], 0.022, 0.05)
    assert close(fit["knee"], 0.24, 0.02) and close(fit["k3_first"], 160.0, 0.02)
    assert close(fit["a0_dc"], 15.0 * 14.6, 1e-3)


def test_core_dc_tells_the_sign_of_the_first_stage(tmp_path):
    fit = model_fit.core_dc(core_dc_raw(tmp_path / "dc.raw", k3=-160.0))
    assert close(fit["k3_first"], -160.0, 0.02)


def test_core_dc_needs_the_rails(tmp_path):
    with pytest.raises(model_fit.FitError, match="rails"):
        model_fit.core_dc(core_dc_raw(tmp_path / "dc.raw", ends=(-0.004, 0.004)))


def test_core_dc_refuses_inverted_outputs(tmp_path):
    with pytest.raises(model_fit.FitError, match="signs"):
        model_fit.core_dc(core_dc_raw(tmp_path / "dc.raw", second_gain=14.6))


def test_core_dc_refuses_a_missing_or_garbled_raw(tmp_path):
    with pytest.raises(RawError):
        model_fit.core_dc(tmp_path / "none.raw")
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: banana\n")
    with pytest.raises(RawError):
        model_fit.core_dc(path)
