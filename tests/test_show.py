"""tools/show.py: reads the figures of a channel run, and fails on a missing log or figure."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import show  # noqa: E402

RUN = """peak_mv_q0p5 = 9.8e+00
tpeak_us_q0p5 = 5.9e+00
baseline_v_q0p5 = 9.0e-01
gain_mv_fc = 1.96e+01
peak_mv_q5 = 9.9e+01
tpeak_us_q5 = 5.8e+00
baseline_v_q5 = 9.0e-01
gain_mv_fc = 1.98e+01
peak_mv_q50 = 9.7e+02
tpeak_us_q50 = 5.7e+00
baseline_v_q50 = 8.99e-01
gain_mv_fc = 1.94e+01
"""


def test_channel_table_keeps_charge_order():
    lines = show.channel(show.figures(RUN), "tt")
    assert lines[3].split()[0] == "0.5" and lines[3].split()[-1] == "19.6"
    assert lines[5].split()[0] == "50" and lines[5].split()[-1] == "19.4"


def test_missing_figure_or_log_fails(tmp_path, capsys):
    text = RUN.replace("tpeak_us_q5 = 5.8e+00\n", "")
    try:
        show.channel(show.figures(text), "tt")
        raise AssertionError("a missing figure passed")
    except ValueError as error:
        assert "tpeak_us_q5" in str(error)
    try:
        show.folders("channel", "tt", tmp_path)
        raise AssertionError("a missing run folder passed")
    except ValueError as error:
        assert "no run folder" in str(error)
    (tmp_path / "empty").mkdir()
    try:
        show.logs(tmp_path / "empty")
        raise AssertionError("a missing log passed")
    except ValueError as error:
        assert "no run log" in str(error)


def test_noise_runs_per_temperature_coldest_first(tmp_path):
    base = tmp_path / "dulfe.sim.noise" / "spec" / "noise"
    for name in ("fast_temp_85", "fast_temp_-40", "fast_temp_27", "tt_temp_-40"):
        (base / name).mkdir(parents=True)
    names = [folder.name for folder in show.folders("noise", "fast", tmp_path)]
    assert names == ["fast_temp_-40", "fast_temp_27", "fast_temp_85"]
    assert show.temperature(base / "fast_temp_-40") == -40 and show.temperature(base / "fast") is None


def test_noise_lines_need_enc():
    lines = show.noise(show.figures("enc_e = 2.5e+02\nenc_bias_e = 1.2e+02\n"), "tt, 27 C")
    assert "250 electrons" in lines[0] and "bias" in lines[1]
    try:
        show.noise(show.figures("enc_bias_e = 1.2e+02\n"), "tt, 27 C")
        raise AssertionError("a run without enc_e passed")
    except ValueError as error:
        assert "no enc_e" in str(error)
