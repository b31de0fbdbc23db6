"""Known answers for tools/enc.py: white noise over a band, the shot-noise term, block shares, bad input."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import enc  # noqa: E402
import rawfile  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19  # 6241.509...


def test_white_band_known_answer():
    # 4e-16 V^2/Hz over 1 MHz is 2e-5 V rms; 20 mV per fC makes that 6.2415 electrons.
    freq = np.linspace(0, 1e6, 11)
    onoise = np.full(11, 2e-8)
    value = enc.enc(freq, onoise, peak_v=0.020, charge_fc=1.0)
    assert value == pytest.approx(2e-5 / 0.020 * ELECTRONS_PER_FC, rel=1e-9)
    # Twice the gain halves the ENC: a swapped ratio or a factor of 2 fails here.
    assert enc.enc(freq, onoise, peak_v=0.040, charge_fc=1.0) == pytest.approx(value / 2, rel=1e-9)
    assert enc.enc(freq, onoise, peak_v=0.020, charge_fc=2.0) == pytest.approx(value * 2, rel=1e-9)


def test_trapezoid_on_a_ramp():
    # The integral of f (as a density) from 0 to 10 is 50, exactly, for the trapezoid rule.
    assert enc.integrate([0, 5, 10], [0, 5, 10]) == pytest.approx(50.0)


def test_shot_noise_term():
    # |H| = 1e-8 / 1e-14 = 1 Mohm, 2qI at 100 pA = 3.2044e-29 A^2/Hz: 3.2044e-17 V^2/Hz at the output.
    freq = np.linspace(0, 1e6, 3)
    onoise, inoise = np.full(3, 1e-8), np.full(3, 1e-14)
    density = enc.shot_density(onoise, inoise, 100e-12)
    assert density[0] == pytest.approx(2 * 1.602176634e-19 * 100e-12 * 1e12, rel=1e-9)
    with_leak = enc.enc(freq, onoise, 0.02, 1.0, inoise, 100e-12)
    without = enc.enc(freq, onoise, 0.02, 1.0)
    assert with_leak ** 2 - without ** 2 == pytest.approx(density[0] * 1e6 * (ELECTRONS_PER_FC / 0.02) ** 2, rel=1e-6)
    with pytest.raises(ValueError):
        enc.enc(freq, onoise, 0.02, 1.0, None, 100e-12)
    with pytest.raises(ValueError):
        enc.shot_density(onoise, inoise, -1e-12)


def test_block_shares_from_raw_file():
    vectors = rawfile.read(CASES / "noise_two_blocks.ascii")
    parts = enc.shares(vectors, peak_v=0.02, charge_fc=1.0, top="xdut")
    # xcsa's device total is 4e-8 V/rtHz over 1 MHz: 4e-5 V rms; its flicker part is not added again.
    assert parts["xcsa"] == pytest.approx(4e-5 / 0.02 * ELECTRONS_PER_FC, rel=1e-9)
    assert parts["xshaper"] == pytest.approx(3e-5 / 0.02 * ELECTRONS_PER_FC, rel=1e-9)
    assert set(parts) == {"xcsa", "xshaper"}


def test_device_totals_in_both_orders():
    a = {"onoise_n.x.m1.nm": 1, "onoise_n.x.m1.nm_flicker": 2, "onoise_n.x.r1.nr1": 3}
    b = dict(reversed(list(a.items())))
    assert set(enc.device_totals(a)) == set(enc.device_totals(b)) == {"onoise_n.x.m1.nm", "onoise_n.x.r1.nr1"}


def test_main_prints_figures(capsys):
    code = enc.main(["--raw", str(CASES / "noise_two_blocks.ascii"), "--peak-v", "0.02", "--charge-fc", "1", "--leak-a", "1e-10"])
    out = capsys.readouterr().out
    assert code == 0
    assert "enc_e = " in out and "enc_xcsa_e = " in out and "estimate from .noise" in out
    total = float(out.split("enc_e = ")[1].split()[0])
    assert total == pytest.approx(math.sqrt((5e-8) ** 2 + 2 * 1.602176634e-19 * 1e-10 * 25e12) * 1e3 / 0.02 * ELECTRONS_PER_FC, rel=1e-5)  # printed to 6 digits


@pytest.mark.parametrize("bad", ["noise_garbled.ascii", "no_such_file.raw", "peaks_line.txt"])
def test_bad_input_fails(bad, capsys):
    assert enc.main(["--raw", str(CASES / bad), "--peak-v", "0.02", "--charge-fc", "1"]) == 1
    assert "ERROR: enc.py:" in capsys.readouterr().out


def test_bad_numbers_fail():
    with pytest.raises(ValueError):
        enc.electrons_per_volt(-0.02, 1.0)  # an output that fell
    with pytest.raises(ValueError):
        enc.integrate([0, 2, 1], [1, 1, 1])  # frequencies out of order
    with pytest.raises(ValueError):
        enc.integrate([0, 1], [1, float("nan")])


def test_device_names():
    assert enc.device_name("onoise_n.xdut.xbias.xmn0.nsg13_hv_nmos", "xdut") == "xbias.xmn0"
    assert enc.device_name("onoise_n.xdut.xshaper.xcore.xr1.nr1", "xdut") == "xshaper.xcore.xr1"
    assert enc.device_name("onoise_ren", "xdut") == "ren"  # a bench device, no path
    for bad in ("ren", "onoise_", "onoise_n..xm1"):
        with pytest.raises(ValueError):
            enc.device_name(bad, "xdut")


def test_largest_devices_known_answer():
    vectors = rawfile.read(CASES / "noise_devices.ascii")
    rows = enc.largest_devices(vectors, peak_v=0.02, charge_fc=1.0, top="xdut", count=3)
    # xcsa.xm1: 4e-8 V/rtHz over 1 MHz is 4e-5 V rms, 12.483 electrons at 20 mV/fC; ranked by size.
    assert [row[0] for row in rows] == ["xcsa.xm1", "xbias.xmn0", "xshaper.xcore.xr1"]
    assert rows[0][1] == pytest.approx(4e-5 / 0.02 * ELECTRONS_PER_FC, rel=1e-9)
    assert rows[1][1] == pytest.approx(3e-5 / 0.02 * ELECTRONS_PER_FC, rel=1e-9)
    assert rows[1][2] == pytest.approx(2e-5 / 0.02 * ELECTRONS_PER_FC, rel=1e-9)  # its flicker part
    assert rows[0][2] == 0.0  # no flicker vector
    # Half the gain doubles every share: a swapped ratio or a factor of 2 fails.
    assert enc.largest_devices(vectors, 0.04, 1.0, "xdut", 1)[0][1] == pytest.approx(rows[0][1] / 2, rel=1e-9)


def test_largest_devices_in_both_orders():
    vectors = rawfile.read(CASES / "noise_devices.ascii")
    a = "onoise_n.xdut.xcsa.xm1.nsg13_hv_nmos"
    b = "onoise_n.xdut.xbias.xmn0.nsg13_hv_nmos"
    reordered = dict(reversed(list(vectors.items())))
    assert [r[0] for r in enc.largest_devices(reordered, 0.02, 1.0, "xdut", 2)] == ["xcsa.xm1", "xbias.xmn0"]
    swapped = dict(vectors)
    swapped[a], swapped[b] = vectors[b], vectors[a]  # now xmn0 is the larger
    assert [r[0] for r in enc.largest_devices(swapped, 0.02, 1.0, "xdut", 2)] == ["xbias.xmn0", "xcsa.xm1"]


def test_largest_devices_needs_device_vectors():
    vectors = rawfile.read(CASES / "noise_devices.ascii")
    bare = {k: v for k, v in vectors.items() if not k.startswith("onoise_") or k == "onoise_spectrum"}
    with pytest.raises(ValueError):
        enc.largest_devices(bare, 0.02, 1.0, "xdut")
    with pytest.raises(ValueError):
        enc.largest_devices(vectors, 0.02, 1.0, "xdut", count=0)


def test_main_prints_largest_devices(capsys):
    code = enc.main(["--raw", str(CASES / "noise_devices.ascii"), "--peak-v", "0.02", "--charge-fc", "1", "--devices", "2"])
    out = capsys.readouterr().out
    assert code == 0
    lines = [line for line in out.splitlines() if line.strip().startswith("device ")]
    assert len(lines) == 2
    assert lines[0].split()[2] == "xcsa.xm1" and float(lines[0].split()[3]) == pytest.approx(12.48, rel=1e-3)
    assert lines[1].split()[2] == "xbias.xmn0"
