"""Tests of the logic bench's oscillator model"""

from pathlib import Path

import pytest

from pll import oscillator

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "oscillator_known_tt.toml"


@pytest.fixture
def model():
    return oscillator.load(TT)


def test_band_law(model):
    assert model.band_mhz(46) == pytest.approx(783.8)
    assert model.band_mhz(56) == pytest.approx(823.8)
    assert model.band_mhz(36) == pytest.approx(743.8)


def test_kvco_slope_and_sign(model):
    above = model.frequency_mhz(46, 1.0, compensated=False)
    below = model.frequency_mhz(46, 0.8, compensated=False)
    assert above - below == pytest.approx(2 * 19.3)
    assert above > below


def test_gain_points(model):
    assert model.gain(0) == pytest.approx(0.67)
    assert model.gain(4) == pytest.approx(1.37)
    assert model.gain(8) == pytest.approx(2.07)
    assert model.gain(15) == pytest.approx(3.05)
    assert model.null_code() == pytest.approx(8 * (1.77 - 0.67) / (2.07 - 0.67))


def test_high_range_points(model):
    assert model.gain(0, oscillator.HIGH) == pytest.approx(1.34)
    assert model.gain(4, oscillator.HIGH) == pytest.approx(2.74)
    assert model.gain(8, oscillator.HIGH) == pytest.approx(4.14)
    assert model.gain(12, oscillator.HIGH) == pytest.approx(4.14 + 1.96 * 4 / 7)
    assert model.null_code(oscillator.HIGH) == pytest.approx(8 * (1.77 - 1.34) / (4.14 - 1.34))
    assert model.residual(8, oscillator.HIGH) == pytest.approx(0.80 * (1 - 4.14 / 1.77))


def test_ranges_read_their_own_triplet(model):
    # High gains that are not twice the low ones, so that a doubled low range fails
    uneven = model.with_changes(trim_gain_high=(1.05, 3.0, 5.4))
    assert uneven.gain(0, oscillator.HIGH) == pytest.approx(1.05)
    assert uneven.gain(15, oscillator.HIGH) == pytest.approx(5.4)
    assert uneven.gain(15, oscillator.LOW) == pytest.approx(3.05)
    assert uneven.null_code(oscillator.HIGH) == pytest.approx(8 * (1.77 - 1.05) / (3.0 - 1.05))


def test_slow_corner_null_lies_in_the_high_range():
    ss = oscillator.load(CASES / "oscillator_known_ss.toml")
    assert ss.null_code(oscillator.LOW) == pytest.approx(8 + 7 * (3.54 - 1.89) / (2.77 - 1.89))
    assert ss.null_code(oscillator.HIGH) == pytest.approx(7.25)
    assert ss.residual(7, oscillator.HIGH) > 0 > ss.residual(8, oscillator.HIGH)


def test_supply_step_in_the_high_range(model):
    middle = model.frequency_mhz(46, 0.9, trim=2, step=0, trim_range=oscillator.HIGH)
    up = model.frequency_mhz(46, 0.9, trim=2, step=1, trim_range=oscillator.HIGH)
    residual = 0.80 * (1 - 2.04 / 1.77)
    assert residual < 0
    assert up / middle - 1 == pytest.approx(residual * 0.02)
    low_range = model.frequency_mhz(46, 0.9, trim=2, step=1)
    assert low_range / middle - 1 == pytest.approx(0.80 * (1 - 1.02 / 1.77) * 0.02)


def test_supply_step(model):
    middle = model.frequency_mhz(46, 0.9, trim=0, step=0)
    up = model.frequency_mhz(46, 0.9, trim=0, step=1)
    down = model.frequency_mhz(46, 0.9, trim=0, step=-1)
    residual = 0.80 * (1 - 0.67 / 1.77)
    assert up / middle - 1 == pytest.approx(residual * 0.02)
    assert down / middle - 1 == pytest.approx(-residual * 0.02)

    # Without the held step the amplifiers see nothing
    uncompensated = model.frequency_mhz(46, 0.9, trim=0, step=1, compensated=False)
    assert uncompensated / middle - 1 == pytest.approx(0.80 * 0.02)


def test_residual_sign_crosses_at_null(model):
    assert model.residual(6) > 0
    assert model.residual(7) < 0
    nulled = model.with_changes(null_gain=model.gain(8))
    assert nulled.residual(8) == pytest.approx(0.0, abs=1e-12)


def test_drift_through_corner_points(model):
    assert model.drift_pct(-40) == pytest.approx(-1.7)
    assert model.drift_pct(27) == pytest.approx(0.0)
    assert model.drift_pct(125) == pytest.approx(-0.2)
    cold = model.frequency_mhz(46, 0.9, temperature=-40)
    assert cold / model.frequency_mhz(46, 0.9) == pytest.approx(0.983)


def test_unsettled_average_pushes_down(model):
    pushed = model.frequency_mhz(46, 0.9, trim=8, compensated=False, sensed_pct=5.0)
    share = 0.80 * 2.07 / 1.77 * 5.0
    assert pushed / model.frequency_mhz(46, 0.9, trim=8) == pytest.approx(1 - share / 100)


def test_every_corner_loads():
    for corner in ("tt", "ss", "ff"):
        assert oscillator.load(CASES / f"logic_oscillator_{corner}.toml").corner == corner


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        oscillator.load(tmp_path / "absent.toml")


def test_missing_key_fails(tmp_path):
    text = "\n".join(line for line in TT.read_text().splitlines() if not line.startswith("kvco_mhz_per_v"))
    path = tmp_path / "missing.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="kvco_mhz_per_v"):
        oscillator.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(TT.read_text().replace("kvco_mhz_per_v = 193.0", "kvco_mhz_per_v = 193.0 MHz"))
    with pytest.raises(ValueError):
        oscillator.load(path)


def test_wrong_type_fails(tmp_path):
    path = tmp_path / "text.toml"
    path.write_text(TT.read_text().replace("kvco_mhz_per_v = 193.0", 'kvco_mhz_per_v = "193"'))
    with pytest.raises(ValueError, match="kvco_mhz_per_v"):
        oscillator.load(path)


def test_falling_trim_gain_fails(tmp_path):
    path = tmp_path / "falling.toml"
    path.write_text(TT.read_text().replace("trim_gain_low = [0.67, 2.07, 3.05]", "trim_gain_low = [3.05, 2.07, 0.67]"))
    with pytest.raises(ValueError, match="trim_gain_low"):
        oscillator.load(path)


def test_swapped_ranges_fail(tmp_path):
    text = TT.read_text()
    text = text.replace("trim_gain_low = [0.67, 2.07, 3.05]", "trim_gain_low = [1.34, 4.14, 6.10]")
    text = text.replace("trim_gain_high = [1.34, 4.14, 6.10]", "trim_gain_high = [0.67, 2.07, 3.05]")
    path = tmp_path / "swapped.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="above trim_gain_low"):
        oscillator.load(path)


def test_garbled_high_range_fails(tmp_path):
    for garbled in ('[1.34, 4.14]', '[1.34, "4.14", 6.10]', '[1.34, 4.14, 6.10, 7.0]', '1.34'):
        path = tmp_path / "garbled_high.toml"
        path.write_text(TT.read_text().replace("trim_gain_high = [1.34, 4.14, 6.10]", f"trim_gain_high = {garbled}"))
        with pytest.raises(ValueError, match="trim_gain_high"):
            oscillator.load(path)


def test_missing_high_range_fails(tmp_path):
    text = "\n".join(line for line in TT.read_text().splitlines() if not line.startswith("trim_gain_high"))
    path = tmp_path / "low_only.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="trim_gain_high"):
        oscillator.load(path)


def test_codes_out_of_range_fail(model):
    with pytest.raises(ValueError):
        model.band_mhz(128)
    with pytest.raises(ValueError):
        model.gain(16)
    with pytest.raises(ValueError):
        model.gain(8, 2)
    with pytest.raises(ValueError):
        model.residual(8, -1)
    with pytest.raises(ValueError):
        model.frequency_mhz(46, 0.9, step=2)


def test_band_change_lags_through_the_gate_filter():
    # 63 % of a rising step after one time constant, 86 % after two, and the same share falling
    assert oscillator.lagged_band(40.0, 41, 16e-6, 16e-6, held=False) == pytest.approx(40.632, abs=1e-3)
    assert oscillator.lagged_band(40.0, 41, 32e-6, 16e-6, held=False) == pytest.approx(40.865, abs=1e-3)
    assert oscillator.lagged_band(41.0, 40, 16e-6, 16e-6, held=False) == pytest.approx(40.368, abs=1e-3)
    # five time constants leave under 1 %
    assert oscillator.lagged_band(40.0, 41, 80e-6, 16e-6, held=False) == pytest.approx(40.993, abs=1e-3)
    assert oscillator.lagged_band(40.0, 41, 0.0, 16e-6, held=False) == 40.0


def test_band_change_applies_at_once_while_held():
    assert oscillator.lagged_band(40.0, 66, 20e-9, 16e-6, held=True) == 66.0
    assert oscillator.lagged_band(66.0, 2, 0.0, 16e-6, held=True) == 2.0


def test_lag_refuses_bad_inputs():
    for level, band, span, tau in ((40.0, 41, 1e-6, 0.0), (40.0, 41, 1e-6, -16e-6),
                                   (40.0, 41, -1e-6, 16e-6), (40.0, 128, 1e-6, 16e-6),
                                   (float("nan"), 41, 1e-6, 16e-6), (40.0, 41, 1e-6, float("nan"))):
        with pytest.raises(ValueError):
            oscillator.lagged_band(level, band, span, tau, held=False)
