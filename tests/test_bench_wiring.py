"""The loop benches copy the channel's wiring (spice/dulfe.sp, spice/shaper.sp) with probes in it.

Each copy must equal its original once the probe lines are dropped and the nets that the
probes split are joined again; a change to the channel's wiring that a loop bench does not
follow fails here.
"""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]

# bench file, its subcircuit, the original file and subcircuit, the probe's split nets
COPIES = [
    ("benches/csa_loop.sp", "dulfe_csa_probe", "spice/dulfe.sp", "dulfe", {"outhib": "outhi"}),
    ("benches/loops.sp", "dulfe_loops", "spice/dulfe.sp", "dulfe", {"sum1a": "sum1", "shaper_loops": "shaper"}),
    ("benches/loops.sp", "shaper_loops", "spice/shaper.sp", "shaper", {"v1a": "v1", "v2a": "v2", "outa": "out"}),
]


def body(text, name):
    """Element lines of one subcircuit, lower case, blanks folded, comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    lines = []
    for line in match[1].splitlines():
        line = line.split(";")[0].strip().lower()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def joined(lines, renames):
    """Probe lines (vz*, iz*) dropped, split nets joined, as a sorted list."""
    out = []
    for line in lines:
        if re.match(r"[vi]z\d*\s", line):
            continue
        out.append(" ".join(renames.get(word, word) for word in line.split()))
    return sorted(out)


def differences(bench, sub, original, orig_sub, renames, bench_text=None):
    bench_text = bench_text if bench_text is not None else (ROOT / bench).read_text()
    copy = joined(body(bench_text, sub), renames)
    want = sorted(body((ROOT / original).read_text(), orig_sub))
    return sorted(set(copy) ^ set(want)) or ([] if copy == want else ["a line stands a different number of times"])


def test_every_copy_equals_its_original():
    for entry in COPIES:
        assert differences(*entry) == [], entry[:2]


def test_a_changed_copy_fails():
    bench, sub, original, orig_sub, renames = COPIES[2]
    text = (ROOT / bench).read_text().replace("ccw=14u", "ccw=15u", 1)
    assert differences(bench, sub, original, orig_sub, renames, text)
    text = (ROOT / bench).read_text().replace("cw_v2   V2   VSS 30f\n", "", 1)
    assert differences(bench, sub, original, orig_sub, renames, text)


def test_probe_lines_are_dropped_and_a_missing_subcircuit_fails():
    assert joined(["vz1 v1a v1 dc 0 ac 0", "iz1 0 v1 dc 0 ac 0", "xa1 sum1 vsr v1a iba1 vdd vss shaper_amp"],
                  {"v1a": "v1"}) == ["xa1 sum1 vsr v1 iba1 vdd vss shaper_amp"]
    try:
        body(".subckt other a b\nr1 a b 1k\n.ends\n", "shaper_loops")
        raise AssertionError("a missing subcircuit passed")
    except ValueError as error:
        assert "no subcircuit" in str(error)


def core_bench_missing(bench_text=None):
    """Lines of spice/shaper.sp's subcircuit that the core bench's top level lacks."""
    bench_text = bench_text if bench_text is not None else (ROOT / "benches/core.sp").read_text()
    top = body(f".subckt core_top\n{bench_text}\n.ends\n", "core_top")
    return sorted(set(body((ROOT / "spice/shaper.sp").read_text(), "shaper")) - set(top))


def test_core_bench_wires_the_shaper_as_the_channel_does():
    assert core_bench_missing() == []
    text = (ROOT / "benches/core.sp").read_text()
    assert core_bench_missing(text.replace("ccw=14u", "ccw=15u", 1)) == ["xa1 sum1 vsr v1 iba1 vdd vss shaper_amp ccw=14u"]
    assert core_bench_missing(text.replace("xa2 sum2 vbl v2 ", "xa2 vbl sum2 v2 ", 1))
