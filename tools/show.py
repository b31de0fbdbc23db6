"""Prints what `make sim` and `make enc` promise, from the run that `signoff sim` just made.

    python3 tools/show.py channel CORNER   peak, peaking time, baseline and gain for 0.5, 5, 50 fC
    python3 tools/show.py noise CORNER     ENC in electrons rms (an estimate from .noise) at each
                                           temperature, with each block's share and the largest devices

Reads build/signoff/dulfe.sim.BENCH/spec/BENCH/RUN/{run,post}.log, where RUN is CORNER or, for a
row with temperatures, CORNER_temp_T (signoff names its run folders so). A missing log or a
missing figure fails with a message; nothing is printed as a zero.
"""

import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def temperature(folder):
    """The temperature in a run folder's name (CORNER_temp_T), or None for a plain CORNER."""
    _, _, rest = folder.name.partition("_temp_")
    return float(rest) if rest else None


def folders(bench, corner, root=pathlib.Path("build/signoff")):
    """The run folders of one bench at one corner, coldest first: CORNER, or CORNER_temp_T."""
    base = root / f"dulfe.sim.{bench}" / "spec" / bench
    found = [base / corner] if (base / corner).is_dir() else []
    found += sorted(base.glob(f"{corner}_temp_*"), key=temperature)
    if not found:
        raise ValueError(f"no run folder {base / corner}[_temp_T]: did signoff sim run the {bench} bench at {corner}?")
    return found


def logs(folder):
    if not (folder / "run.log").is_file():
        raise ValueError(f"no run log in {folder}")
    text = (folder / "run.log").read_text(errors="replace")
    post = folder / "post.log"
    return text + ("\n" + post.read_text(errors="replace") if post.is_file() else "")


def channel(found, corner):
    lines = [f"channel at {corner} (schematic, 5 pF / 100 pA detector)",
             f"{'charge':>8} {'peak':>10} {'tpeak':>8} {'baseline':>9} {'gain':>9}",
             f"{'fC':>8} {'mV':>10} {'us':>8} {'V':>9} {'mV/fC':>9}"]
    gains = found.get("gain_mv_fc", [])
    if len(gains) != 3:
        raise ValueError(f"expected three gain_mv_fc lines, found {len(gains)}")
    for (tag, charge), gain in zip((("q0p5", 0.5), ("q5", 5), ("q50", 50)), gains):
        try:
            peak, tpeak, base = (found[f"{what}_{tag}"][-1] for what in ("peak_mv", "tpeak_us", "baseline_v"))
        except KeyError as missing:
            raise ValueError(f"the run printed no {missing.args[0]}") from None
        lines.append(f"{charge:8g} {peak:10.4g} {tpeak:8.4g} {base:9.4f} {gain:9.4g}")
    return lines


def noise(found, where):
    if "enc_e" not in found:
        raise ValueError(f"the run at {where} printed no enc_e (did the post step run?)")
    lines = [f"ENC at {where}: {found['enc_e'][-1]:.4g} electrons rms (an estimate from .noise; schematic; 5 pF, 100 pA)"]
    for name, values in sorted(found.items()):
        if name.startswith("enc_") and name != "enc_e":
            lines.append(f"  {name[4:-2]:>24}: {values[-1]:8.4g} e-")
    return lines


def main(argv):
    if len(argv) != 2 or argv[0] not in ("channel", "noise"):
        print(__doc__)
        return 2
    bench, corner = argv
    status = 0
    try:
        runs = folders(bench, corner)
    except ValueError as error:
        print(f"ERROR: show.py: {error}")
        return 1
    for folder in runs:
        where = corner if temperature(folder) is None else f"{corner}, {temperature(folder):g} C"
        try:
            lines = (channel if bench == "channel" else noise)(figures(logs(folder)), where)
        except ValueError as error:
            print(f"ERROR: show.py: {error}")
            status = 1
            continue
        print("\n".join(lines + [f"(from {folder})"]))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
