"""tools/cpu_share.py: the start's share of each run's CPU seconds, from the benches' marks."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_share  # noqa: E402

TWO = (ROOT / "tests/cases/cpu_two_wakeups.log").read_text()


def run(folder, bench, point, text):
    path = folder / bench / point / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_two_wakeups_add_up():
    assert cpu_share.parse(TWO) == (70.0, 100.0)


def test_table_sums_benches_and_leaves_out_unfinished(tmp_path):
    run(tmp_path, "leakage", "tt", TWO)
    run(tmp_path, "pulse", "tt", "cpu: start begins\nTotal elapsed time (seconds) = 2\n"
        "cpu: start ends\nTotal elapsed time (seconds) = 22\ncpu: run ends\nTotal elapsed time (seconds) = 32\n")
    run(tmp_path, "pulse", "slow", "cpu: start begins\nTotal elapsed time (seconds) = 2\n")
    text = cpu_share.table(cpu_share.collect([tmp_path]))
    assert "| leakage | 1 | 100 | 70 | 70% |" in text
    assert "| pulse | 1 | 32 | 20 | 62% |" in text
    assert "| all | 2 | 132 | 90 | 68% |" in text
    assert "not finished (left out): pulse/slow" in text


@pytest.mark.parametrize("text, words", [
    (TWO.replace("= 41.5", "= 4x.5"), "unreadable"),
    (TWO.replace("Total elapsed time (seconds) = 41.5\n", ""), "has no time line"),
    (TWO.replace("cpu: start ends\nTotal elapsed time (seconds) = 41.5\n", ""), "begins twice"),
    (TWO.replace("= 41.5", "= 0.5"), "ends before it begins"),
    ("Circuit: * nothing\n", "no cpu marks"),
])
def test_garbled_logs_fail(text, words):
    with pytest.raises(ValueError, match=words):
        cpu_share.parse(text)


def test_missing_folder_fails(tmp_path, capsys):
    assert cpu_share.main([str(tmp_path / "none")]) == 1
    assert "no run.log" in capsys.readouterr().out
