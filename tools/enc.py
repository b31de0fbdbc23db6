"""ENC of the channel, an estimate from ngspice's .noise (no periodic noise analysis exists here).

    ENC = sqrt( integral over f of S_out(f) df ) / (peak per electron)

S_out is the output noise density squared (V^2/Hz): the circuit's own noise
(onoise_spectrum) plus the detector's leakage shot noise, 2*q*I_leak, carried
to the output by the channel's transimpedance |H(f)| = onoise/inoise, where
inoise is referred to the current source at IN. The peak per electron comes
from a transient of the same circuit at the same corner. Each block's share is
the same integral over the noise of its own devices (the device totals in the
noise1 plot, grouped by the instance under the channel).

Usage (the noise bench's post step):
    python3 tools/enc.py --raw noise1.raw --peak-v PEAK --charge-fc Q --leak-a I [--top xdut]
prints enc_e = N, enc_<block>_e = N for each block, and the largest devices'
shares in electrons (with their flicker part), one a line, largest first.
"""

import argparse
import math
import re
import sys

import numpy as np

try:
    from . import rawfile
except ImportError:  # run as a script
    import rawfile

Q_E = 1.602176634e-19  # C, elementary charge


def integrate(freq, density_sq):
    """Trapezoidal integral of a density (V^2/Hz) over frequency (Hz)."""
    freq, density_sq = np.asarray(freq, float), np.asarray(density_sq, float)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != density_sq.shape:
        raise ValueError("a spectrum needs two or more points, and as many densities as frequencies")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density_sq)):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies do not rise")
    if np.any(density_sq < 0):
        raise ValueError("a noise density squared is negative")
    return float(np.sum(0.5 * (density_sq[1:] + density_sq[:-1]) * np.diff(freq)))


def electrons_per_volt(peak_v, charge_fc):
    """Electrons of input charge per volt of output peak."""
    if not (math.isfinite(peak_v) and math.isfinite(charge_fc)) or peak_v <= 0 or charge_fc <= 0:
        raise ValueError(f"the peak ({peak_v} V) and charge ({charge_fc} fC) must both be positive")
    return charge_fc * 1e-15 / Q_E / peak_v


def shot_density(onoise, inoise, leak_a):
    """Output density squared (V^2/Hz) of the leakage's shot noise 2*q*I through |H| = onoise/inoise."""
    if leak_a < 0 or not math.isfinite(leak_a):
        raise ValueError(f"the leakage {leak_a} A must be zero or positive")
    onoise, inoise = np.asarray(onoise, float), np.asarray(inoise, float)
    if np.any(inoise <= 0):
        raise ValueError("inoise must be positive to give the transimpedance")
    return 2 * Q_E * leak_a * (onoise / inoise) ** 2


def enc(freq, onoise, peak_v, charge_fc, inoise=None, leak_a=0.0):
    """ENC in electrons rms. onoise in V/sqrt(Hz); inoise in A/sqrt(Hz) (needed when leak_a > 0)."""
    density_sq = np.asarray(onoise, float) ** 2
    if leak_a:
        if inoise is None:
            raise ValueError("the leakage's shot noise needs inoise, to carry it to the output")
        density_sq = density_sq + shot_density(onoise, inoise, leak_a)
    return math.sqrt(integrate(freq, density_sq)) * electrons_per_volt(peak_v, charge_fc)


def device_totals(vectors):
    """{name: density} of each device's total output noise, leaving out its parts (NAME_flicker, NAME_body ...)."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}

    def is_part(name):  # some other name is a prefix of it, followed by '_' or ' '
        return any(name[:i] in names for i, char in enumerate(name) if char in "_ " and i > len("onoise_"))

    return {name: vectors[name] for name in sorted(names) if not is_part(name)}


def block_of(name, top):
    """The instance directly under the channel's instance, e.g. onoise_n.xdut.xcsa.xm1.nsg13.. -> xcsa."""
    parts = name.split(".")
    if top in parts:
        below = parts[parts.index(top) + 1:]
        return below[0] if len(below) > 1 else "other"
    return "bench"


def shares(vectors, peak_v, charge_fc, top):
    """{block: ENC in electrons} from the noise of its own devices."""
    freq = vectors["frequency"]
    groups = {}
    for name, density in device_totals(vectors).items():
        groups.setdefault(block_of(name, top), []).append(np.asarray(density, float) ** 2)
    return {block: math.sqrt(integrate(freq, np.sum(parts, axis=0))) * electrons_per_volt(peak_v, charge_fc)
            for block, parts in sorted(groups.items())}


def device_name(name, top):
    """The device's path under the channel: onoise_n.xdut.xbias.xmn0.nsg13_hv_nmos -> xbias.xmn0.

    The kit's MOS and rppd are subcircuits around one model instance (a last element that starts
    with 'n'); that element is dropped, so the name is the instance in the project's netlist.
    """
    if not name.startswith("onoise_") or name == "onoise_":
        raise ValueError(f"{name!r} is not a device vector (onoise_<type>.<path> or onoise_<name>)")
    rest = name[len("onoise_"):]
    parts = rest.split(".")[1:] if "." in rest else [rest]  # a bench device has no path
    if not all(parts):
        raise ValueError(f"{name!r} has an empty element in its path")
    if top in parts:
        parts = parts[parts.index(top) + 1:]
    if len(parts) > 1 and parts[-1].startswith("n"):
        parts = parts[:-1]
    return ".".join(parts)


def largest_devices(vectors, peak_v, charge_fc, top, count=5):
    """[(device, ENC e-, flicker part e-)] of the count largest devices, largest first.

    A device's share is the integral of its own total density; its flicker part is the integral of
    its NAME_flicker vector (zero when it has none).
    """
    if count < 1:
        raise ValueError(f"count {count} must be one or more")
    freq = vectors["frequency"]
    scale = electrons_per_volt(peak_v, charge_fc)
    rows = {}
    for name, density in device_totals(vectors).items():
        total = math.sqrt(integrate(freq, np.asarray(density, float) ** 2)) * scale
        flicker = vectors.get(name + "_flicker")
        part = 0.0 if flicker is None else math.sqrt(integrate(freq, np.asarray(flicker, float) ** 2)) * scale
        device = device_name(name, top)
        if device in rows:  # one instance with two model instances: add them in power
            old_total, old_part = rows[device]
            total, part = math.hypot(old_total, total), math.hypot(old_part, part)
        rows[device] = (total, part)
    if not rows:
        raise ValueError("the noise plot holds no device vectors (onoise_<type>.<path>): ngspice writes them in noise1")
    ranked = sorted(rows.items(), key=lambda item: (-item[1][0], item[0]))
    return [(device, total, part) for device, (total, part) in ranked[:count]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", required=True, help="ASCII raw file of the noise1 plot")
    parser.add_argument("--peak-v", type=float, required=True, help="output peak of the test charge, V")
    parser.add_argument("--charge-fc", type=float, required=True, help="the test charge, fC")
    parser.add_argument("--leak-a", type=float, default=0.0, help="detector leakage whose shot noise is added, A")
    parser.add_argument("--top", default="xdut", help="the channel's instance name in the bench")
    parser.add_argument("--devices", type=int, default=5, help="how many of the largest devices to print")
    args = parser.parse_args(argv)
    try:
        vectors = rawfile.read(args.raw)
        for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if needed not in vectors:
                raise ValueError(f"{args.raw} has no vector {needed}: write the noise1 plot")
        total = enc(vectors["frequency"], vectors["onoise_spectrum"], args.peak_v, args.charge_fc,
                    vectors["inoise_spectrum"], args.leak_a)
        parts = shares(vectors, args.peak_v, args.charge_fc, args.top)
        devices = largest_devices(vectors, args.peak_v, args.charge_fc, args.top, args.devices)
        detector = math.sqrt(integrate(vectors["frequency"], shot_density(
            vectors["onoise_spectrum"], vectors["inoise_spectrum"], args.leak_a))) * electrons_per_volt(args.peak_v, args.charge_fc)
    except ValueError as error:
        print(f"ERROR: enc.py: {error}")
        return 1
    print("ENC: an estimate from .noise (ngspice has no periodic noise analysis)")
    print(f"enc_e = {total:.6g}")
    print(f"enc_detector_shot_e = {detector:.6g}")
    for block, value in parts.items():
        print(f"enc_{re.sub(r'[^A-Za-z0-9]', '_', block)}_e = {value:.6g}")
    print(f"largest devices (electrons rms, of which flicker), at the run's corner:")
    for rank, (device, value, part) in enumerate(devices, 1):
        print(f"  device {rank}: {device} {value:.4g} e- (flicker {part:.4g} e-)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
