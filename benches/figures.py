"""Bench figures of a finished sign-off run, a line a figure and a column a corner."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# command benches print to command.log, decks to run.log and their post scripts to post.log
LOGS = ("command.log", "post.log", "run.log")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


# the six cases of the two predriver benches, printed as CASE_bandwidth_ghz by both
PREDRIVER_CASES = ("main_lo", "main_hi", "post_lo", "post_hi", "pre_lo", "pre_hi")


class FiguresError(Exception):
    pass


def read_figures(folder):
    """Every 'name = number' line of one bench run at one corner."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise FiguresError(f"{folder}: no bench log")
    figures = {}
    for path in logs:
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def fai_gain(with_fai, bare, where):
    """Smallest ratio of a case's bandwidth with its fai over the same case without it."""
    gains = []
    for case in PREDRIVER_CASES:
        figure = f"{case}_bandwidth_ghz"
        if figure not in with_fai or figure not in bare:
            raise FiguresError(f"{where}: {figure} is not in both predriver benches")
        if with_fai[figure] < 0 or bare[figure] <= 0:
            raise FiguresError(f"{where}: {figure} of {with_fai[figure]:g} with the fai and "
                               f"{bare[figure]:g} without it")
        gains.append(with_fai[figure] / bare[figure])
    return min(gains)


# figures that no single bench prints: the benches they are taken from and how
DERIVED = {
    "predriver.fai_gain_min": (("predriver", "predriver_bare"), fai_gain),
}


def derived_values(run, name, corners):
    benches, function = DERIVED[name]
    values = {}
    for corner in corners:
        folders = [run / "spec" / bench / corner for bench in benches]
        present = [folder.is_dir() for folder in folders]
        if not any(present):
            values[corner] = None
        elif not all(present):
            missing = [bench for bench, here in zip(benches, present) if not here]
            raise FiguresError(f"{name}: {', '.join(missing)} has no run at {corner}")
        else:
            values[corner] = function(*[read_figures(folder) for folder in folders],
                                      f"{name} at {corner}")
    return values


def table(run, names, corners=CORNERS):
    """{BENCH.FIGURE: {corner: value or None}}; None where the bench has no run at that corner."""
    run = Path(run)
    rows = {}
    for name in names:
        if name in DERIVED:
            values = derived_values(run, name, corners)
            if all(value is None for value in values.values()):
                raise FiguresError(f"{name}: its benches have no run in {run / 'spec'}")
            rows[name] = values
            continue
        bench, _, figure = name.partition(".")
        if not bench or not figure:
            raise FiguresError(f"{name}: not BENCH.FIGURE")
        values = {}
        for corner in corners:
            folder = run / "spec" / bench / corner
            if not folder.is_dir():
                values[corner] = None
                continue
            figures = read_figures(folder)
            if figure not in figures:
                raise FiguresError(f"{name}: no figure in {folder}")
            values[corner] = figures[figure]
        if all(value is None for value in values.values()):
            raise FiguresError(f"{name}: bench {bench} has no run in {run / 'spec'}")
        rows[name] = values
    return rows


def format_table(rows, corners=CORNERS):
    width = max(len(name) for name in rows)
    lines = [f"{'figure':<{width}}  " + "  ".join(f"{corner:>10}" for corner in corners)]
    for name, values in rows.items():
        cells = ["-" if values[c] is None else f"{values[c]:.4g}" for c in corners]
        lines.append(f"{name:<{width}}  " + "  ".join(f"{cell:>10}" for cell in cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the run, e.g. build/signoff/arkpeak")
    parser.add_argument("figures", nargs="+", help="BENCH.FIGURE")
    args = parser.parse_args(argv)
    try:
        print(format_table(table(args.run, args.figures)))
    except FiguresError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
