"""Ratio error of a unit mirror under mismatch, over the signal's current range.

A mirror of NA input units (diode) and NO output units, all the same device, is
driven at I1 and then I2 per input unit. Its signal ratio is

    r = (Iout(I2) - Iout(I1)) / (NO * (I2 - I1)) - 1

(0 for a perfect NA:NO copy of the change). One deck holds SAMPLES such mirrors,
each with its own mismatch draws from the kit's mos_tt_mismatch library at 27 C,
and prints one 'ratio K = r' line for each; this tool reads them and prints the
mean and sigma (population, 1/N) of r in %. sigma(Vt)/(n UT) gives a unit's
error at one current; this gives the error of the change that the signal makes.

Usage: python3 tools/mirror_mc.py n 2u 16u 10 3 150n 405n [--samples 64] [--nominal]
       python3 tools/mirror_mc.py --table      every ratio of spice/shaper_core.sp
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"

# The shaper core's ratios: name, kind, W, L, input units, output units, I1, I2 per unit.
# I1 is the mirrored side's idle a unit, I2 adds the signal's 255 nA a unit.
TABLE = [
    ("ICONf1 M2a : output", "n", "2u", "4u", 10, 1, "10n", "265n"),
    ("ICONin2, ICONin3 M2 : outputs", "n", "2u", "4u", 10, 3, "25n", "280n"),
    ("ICONk M2b : icon_src copies", "n", "2u", "4u", 10, 10, "25n", "280n"),
    ("ICONf2 M2b : icon_src copies", "n", "2u", "4u", 10, 10, "50n", "305n"),
    ("ICONf3 M2b : icon_src copies", "n", "2u", "4u", 10, 10, "75n", "330n"),
    ("ICONk icon_src PMOS 10:1", "p", "2u", "4u", 10, 1, "25n", "280n"),
    ("ICONf2 icon_src PMOS 10:1", "p", "2u", "4u", 10, 1, "50n", "305n"),
    ("ICONf3 icon_src PMOS 10:1", "p", "2u", "4u", 10, 1, "75n", "330n"),
    # sizes tried (docs/design-notes.md, items 37 and 38)
    ("tried: ICONf1 2u/12u at 30 nA", "n", "2u", "12u", 10, 1, "30n", "285n"),
    ("tried: ICONin2, ICONin3 2u/16u at 100 nA", "n", "2u", "16u", 10, 3, "100n", "355n"),
]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def amps(text):
    """'150n' -> 1.5e-07; a plain number is taken as it is."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"not a current: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck(kind, w, l, na, no, i1, i2, samples, nominal=False):
    """The ngspice deck of SAMPLES mirrors, each printing its ratio error."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind is n or p, not {kind!r}")
    if na < 1 or no < 1 or samples < 2 or not i2 > i1 > 0:
        raise ValueError("units >= 1, samples >= 2 and 0 < I1 < I2")
    device = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    rail = "0" if kind == "n" else "vdd"
    lines = [
        f"* unit mirror {kind} {w}/{l} {na}:{no}, {samples} samples",
        f".lib {MODELS} {'mos_tt' if nominal else 'mos_tt_mismatch'}",
        ".temp 27",
        ".option seed=1",
        "vdd vdd 0 3.3",
        "vs sense 0 0",
        f"iu 0 sense {i1}",
        ".subckt mirror d o vdd",
    ]
    lines += [f"xa{k} d d {rail} {rail} {device} w={w} l={l} ng=1" for k in range(na)]
    lines += [f"xo{k} o d {rail} {rail} {device} w={w} l={l} ng=1" for k in range(no)]
    lines.append(".ends mirror")
    # outputs held where the cascodes hold them in the core (about 0.6 V from the rail)
    out_v = "0.6" if kind == "n" else "2.7"
    for k in range(samples):
        lines.append(f"f{k} vdd d{k} vs {na}" if kind == "n" else f"f{k} d{k} 0 vs {na}")
        lines.append(f"x{k} d{k} o{k} vdd mirror")
        lines.append(f"vo{k} o{k} 0 {out_v}")
    lines += [".control", f"dc iu {i1} {i2} {i2 - i1}"]
    for k in range(samples):
        lines.append(f"let r{k} = abs(i(vo{k})[1] - i(vo{k})[0]) / ({no} * {i2 - i1}) - 1")
        lines.append(f'echo "ratio {k} = $&r{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_ratios(text, samples):
    """The SAMPLES ratio errors that a run printed; anything missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("ratio "):
            continue
        match = re.fullmatch(r"ratio (\d+) = (\S+)", line.strip())
        if not match:
            raise ValueError(f"unparsed ratio line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"ratio {match.group(1)} is not finite")
        found[int(match.group(1))] = value
    missing = [k for k in range(samples) if k not in found]
    if missing:
        raise ValueError(f"{len(missing)} of {samples} ratios missing (first: {missing[0]})")
    return [found[k] for k in range(samples)]


def mean_sigma(values):
    """Mean and population sigma (1/N)."""
    if len(values) < 2:
        raise ValueError("a sigma needs two or more values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def run(kind, w, l, na, no, i1, i2, samples=64, nominal=False):
    text = deck(kind, w, l, na, no, i1, i2, samples, nominal)
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as stream:
            stream.write(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                         f"osdi {OSDI}/psp103.osdi\nosdi {OSDI}/psp103_nqs.osdi\n")
        with open(os.path.join(folder, "mirror.sp"), "w", encoding="utf-8") as stream:
            stream.write(text)
        result = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}: {result.stderr[-400:]}")
    return mean_sigma(read_ratios(result.stdout, samples))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", nargs="*", help="kind W L NA NO I1 I2")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--nominal", action="store_true", help="no mismatch (the systematic error alone)")
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args(argv)
    rows = TABLE if args.table else []
    if not args.table:
        if len(args.spec) != 7:
            parser.error("give kind W L NA NO I1 I2, or --table")
        kind, w, l, na, no, i1, i2 = args.spec
        rows = [("mirror", kind, w, l, int(na), int(no), i1, i2)]
    for name, kind, w, l, na, no, i1, i2 in rows:
        mean, sigma = run(kind, w, l, na, no, amps(i1), amps(i2), args.samples, args.nominal)
        print(f"{name}: {kind} {w}/{l} {na}:{no}, {i1}..{i2} a unit: mean {mean * 100:+.2f}%, "
              f"sigma {sigma * 100:.2f}% ({args.samples} samples)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        sys.exit(1)
