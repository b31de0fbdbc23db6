"""CPU seconds of the sign-off's runs, and the share that each run's start takes.

The start is the EN-low point, the wake-up and the first guess (benches/wake.inc, and the
core bench's temperature sweep). The benches print 'cpu: start begins', 'cpu: start ends'
and 'cpu: run ends', each followed by ngspice's 'Total elapsed time (seconds) = S' line
(rusage totalcputime: CPU seconds since ngspice started). A bench that wakes the channel
once per leakage prints one begin/end pair each time.

    python3 tools/cpu_share.py build/signoff/dulfe/spec [build/signoff/shaper_core/spec ...]
"""

import argparse
import pathlib
import re
import sys

MARK = re.compile(r"^cpu: (start begins|start ends|run ends)\s*$")
SECONDS = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")


def parse(text):
    """(start seconds, total seconds or None) of one run.log; ValueError on a garbled log."""
    marks, waiting = [], None
    for line in text.splitlines():
        line = line.strip()
        if match := MARK.match(line):
            if waiting:
                raise ValueError(f"'cpu: {waiting}' has no time line")
            waiting = match[1]
        elif waiting and (match := SECONDS.match(line)):
            try:
                marks.append((waiting, float(match[1])))
            except ValueError:
                raise ValueError(f"unreadable seconds {match[1]!r}") from None
            waiting = None
    if waiting:
        raise ValueError(f"'cpu: {waiting}' has no time line")
    start, begun, total = 0.0, None, None
    for name, seconds in marks:
        if name == "start begins":
            if begun is not None:
                raise ValueError("a start begins twice")
            begun = seconds
        elif name == "start ends":
            if begun is None or seconds < begun:
                raise ValueError("a start ends before it begins")
            start, begun = start + seconds - begun, None
        else:
            total = seconds
    if not marks:
        raise ValueError("no cpu marks")
    if total is not None and (begun is not None or total < start):
        raise ValueError("the run ends inside its start")
    return start, total


def collect(folders):
    """{bench: [(point, start, total or None)]} from every run.log under the folders."""
    runs = {}
    for folder in folders:
        logs = sorted(pathlib.Path(folder).glob("*/*/run.log"))
        if not logs:
            raise ValueError(f"no run.log under {folder}")
        for log in logs:
            try:
                start, total = parse(log.read_text(errors="replace"))
            except ValueError as error:
                raise ValueError(f"{log}: {error}") from None
            runs.setdefault(log.parent.parent.name, []).append((log.parent.name, start, total))
    return runs


def table(runs):
    lines = ["| bench | runs | CPU s | start s | start share |", "|---|---|---|---|---|"]
    all_start = all_total = 0.0
    unfinished = []
    for bench, found in sorted(runs.items()):
        done = [(start, total) for _, start, total in found if total is not None]
        unfinished += [f"{bench}/{point}" for point, _, total in found if total is None]
        start = sum(s for s, _ in done)
        total = sum(t for _, t in done)
        all_start, all_total = all_start + start, all_total + total
        share = f"{100 * start / total:.0f}%" if total else "-"
        lines.append(f"| {bench} | {len(done)} | {total:.0f} | {start:.0f} | {share} |")
    share = f"{100 * all_start / all_total:.0f}%" if all_total else "-"
    lines.append(f"| all | {sum(len(f) for f in runs.values()) - len(unfinished)} | {all_total:.0f} | {all_start:.0f} | {share} |")
    if unfinished:
        lines.append(f"\nnot finished (left out): {', '.join(unfinished)}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.folders)))
    except (OSError, ValueError) as error:
        print(f"ERROR: cpu_share.py: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
