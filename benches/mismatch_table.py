#!/usr/bin/env python3
"""Seeded section of doc/mismatch.rst from the runs that make mismatch leaves."""

import argparse
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SECTION = "Seeded runs"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$")
EXIT_LINE = re.compile(r"^exit = (-?\d+)\s*$")
CPU_LINE = re.compile(r"^cpu_s = ([\d.]+) ([\d.]+)\s*$")

# printed figure, words, digits
SUMMARY = [
    ("main_current_pct", "main current deviation (%)", 2),
    ("tail_main_v", "static main tail at main 63 (V)", 4),
    ("tail_headroom_v", "main tail less the dip at main 63 (V)", 4),
    ("output_low_v", "output low at main 63 (V)", 4),
    ("output_low_edges_v", "lane's lowest pad moved with the output low (V)", 4),
    ("max_db", "de-emphasis range (dB)", 3),
    ("largest_step_db", "largest step (dB)", 3),
    ("smallest_step_db", "smallest step (dB)", 3),
    ("mux_swing_v", "lowest mux swing a side (V)", 4),
    ("predriver_swing_v", "lowest predriver swing a side (V)", 4),
    ("steering_main_pct", "main steering (%)", 2),
    ("steering_post_pct", "post steering (%)", 2),
    ("steering_pre_pct", "pre steering (%)", 2),
]
# elementary figures whose spread over the seeds is set beside the sensitivity's sigma
COMPARED = [
    ("i_main_ma", "main current (mA)", 4),
    ("tail_main_v", "main tail (V)", 4),
    ("output_low_v", "output low (V)", 4),
    ("db_22", "de-emphasis at post 22 (dB)", 4),
    ("step_0", "step post 0 to 1 (dB)", 4),
    ("step_15", "step post 15 to 16 (dB)", 4),
    ("step_21", "step post 21 to 22 (dB)", 4),
    ("mux_swing_main_p", "main mux swing, p side (V)", 4),
    ("pre_swing_main_p", "main predriver swing, p side (V)", 4),
    ("steering_main_q0s", "main steering (%)", 3),
]
DCC_INPUTS = ("42", "50", "58")
# figures less a stated dip share the seed of the figure they are taken from
SEED_NUMBER_OF = {"tail_headroom_v": "tail_main_v", "output_low_edges_v": "output_low_v"}


class TableError(RuntimeError):
    pass


def read_figures(path):
    """Figures printed as 'name = number'; a name printed twice is an error."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            if match.group(1) in figures:
                raise TableError(f"{path}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_exit(path):
    path = Path(path)
    if not path.is_file():
        return None
    match = EXIT_LINE.match(path.read_text().strip())
    if not match:
        raise TableError(f"{path}: no exit status")
    return int(match.group(1))


def read_cpu(path):
    path = Path(path)
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        match = CPU_LINE.match(line)
        if match:
            return float(match.group(1)) + float(match.group(2))
    return None


def last_error(path):
    path = Path(path)
    if not path.is_file():
        return "no log"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    for line in reversed(lines):
        if re.search(r"error|fail|abort|traceback", line, re.IGNORECASE):
            return line[:160]
    return lines[-1][:160] if lines else "empty log"


def run_record(out, stem):
    """Status and figures of one run: (status, figures, cpu, message)."""
    status = read_exit(out / f"{stem}.exit")
    log = out / f"{stem}.log"
    if status is None:
        return "not run", {}, None, ""
    figures = read_figures(log) if log.is_file() else {}
    cpu = read_cpu(out / f"{stem}.time")
    if status != 0:
        return f"failed (exit {status})", figures, cpu, last_error(log)
    return "done", figures, cpu, ""


def number(value, digits):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def seed_values(figures, key):
    values = []
    seed = 1
    while f"s{seed}_{key}" in figures:
        values.append(figures[f"s{seed}_{key}"])
        seed += 1
    return values


def mismatch_section(out, corners):
    records = {corner: run_record(out, f"mismatch_{corner}") for corner in corners}
    lines = []
    header = ["figure"] + [f"{corner}: 3 sigma / worst seed (seed)" for corner in corners]
    rows = []
    for key, words, digits in SUMMARY:
        row = [words]
        for corner in corners:
            status, figures, _, _ = records[corner]
            spread = figures.get(f"three_sigma_{key}")
            worst = figures.get(f"seed_{key}")
            seed = figures.get(f"seed_number_{SEED_NUMBER_OF.get(key, key)}")
            if spread is None and worst is None:
                row.append(status if status != "done" else "not printed")
            else:
                which = f" ({int(seed)})" if seed is not None else ""
                row.append(f"{number(spread, digits)} / {number(worst, digits)}{which}")
        rows.append(row)
    for key, words in (("seeds", "seeds"), ("devices", "transistors shifted")):
        rows.append([words] + [number(records[c][1].get(key), 0) for c in corners])
    rows.append(["CPU seconds"] + [number(records[c][2], 0) for c in corners])
    lines += table(header, rows)

    header = ["figure"] + [f"{corner}: nominal, sigma from the sensitivity, sigma of the seeds, "
                           f"largest seed off its linear prediction" for corner in corners]
    rows = []
    for key, words, digits in COMPARED:
        row = [words]
        for corner in corners:
            figures = records[corner][1]
            values = seed_values(figures, key)
            spread = number(statistics.stdev(values), digits) if len(values) > 1 else "-"
            linear = seed_values(figures, f"{key}_linear") if values else []
            off = max((abs(a - b) for a, b in zip(values, linear)), default=None) \
                if len(linear) == len(values) else None
            row.append(f"{number(figures.get(f'nominal_{key}'), digits)}, "
                       f"{number(figures.get(f'sigma_{key}'), digits)}, {spread}, {number(off, digits)}")
        rows.append(row)
    lines += ["The spread of the seeds against the sensitivity's sigma, and the largest difference",
              "between a seed and the sum of the devices' changes scaled by that seed's shifts, which",
              "checks that the figures are linear in the shifts:", ""]
    lines += table(header, rows)

    failed = [(corner, record) for corner, record in records.items() if record[0] != "done"]
    if failed:
        lines += ["Runs that did not finish:", ""]
        lines += [f"* {corner}: {record[0]}, {record[3]}" for corner, record in failed]
        lines.append("")
    return lines


def dcc_section(out, corners, seeds):
    lines = []
    header = ["corner", "seed", "codes at 42, 50, 58 %", "corrected duty (%)", "trip codes, lowest and highest",
              "duty at code 0 and 63 (%)", "status"]
    rows = []
    failures = []
    for corner in corners:
        for seed in range(1, seeds + 1):
            status, figures, _, message = run_record(out, f"dcc_{corner}_seed{seed}")
            name = f"seed{seed}"
            codes, duties, trips = [], [], []
            for duty in DCC_INPUTS:
                case = f"{name}_in{duty}"
                codes.append(number(figures.get(f"{case}_code"), 0))
                duties.append(number(figures.get(f"{case}_duty_pct"), 2))
                trips += [figures.get(f"{case}_trip_code_low"), figures.get(f"{case}_trip_code_high")]
                if figures.get(f"{case}_done") == 0:
                    status = "loop failed" if status == "done" else status
            trips = [trip for trip in trips if trip is not None]
            trip_text = f"{min(trips):.1f}, {max(trips):.1f}" if trips else "-"
            rows.append([corner, str(seed), ", ".join(codes), ", ".join(duties), trip_text,
                         f"{number(figures.get(f'{name}_code0_pct'), 2)}, "
                         f"{number(figures.get(f'{name}_code63_pct'), 2)}", status])
            if status != "done":
                failures.append(f"* {corner}, seed {seed}: {status}" + (f", {message}" if message else ""))
    lines += table(header, rows)
    if failures:
        lines += ["Seeds that did not finish or whose loop failed:", ""] + failures + [""]
    return lines


def commit_of(out):
    path = out / "commit.txt"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    words = path.read_text().split()
    if not words:
        raise TableError(f"{path} is empty")
    dirty = " with uncommitted changes" if len(path.read_text().strip().splitlines()) > 1 else ""
    return words[0][:7] + dirty


def section(out, corners, dcc_seeds):
    commit = commit_of(out)
    intro = (f"Generated by ``benches/mismatch_table.py`` from the runs of ``make mismatch`` in "
             f"``{out}`` on commit {commit} (schematic). The mismatch bench ran outside signoff at "
             f"{', '.join(corners)}, and each duty-cycle seed was a run of its own.")
    lines = [SECTION, "-" * len(SECTION), ""] + textwrap.wrap(intro, 96) + ["",
             "Mismatch bench", "~~~~~~~~~~~~~~", ""]
    lines += mismatch_section(out, corners)
    lines += ["Duty-cycle loop", "~~~~~~~~~~~~~~~", ""]
    if dcc_seeds < 1:
        return lines + ["The duty-cycle seeds were not run (``DCC_SEEDS=0``).", ""]
    which = "Seed 1" if dcc_seeds == 1 else f"Seeds 1 to {dcc_seeds}"
    lines += [f"{which} of the duty-cycle bench, one run a seed. The trip codes and the duty at",
              "codes 0 and 63 show how much of the adjuster's range each seed leaves.", ""]
    lines += dcc_section(out, corners, dcc_seeds)
    return lines


def replace_section(text, lines):
    """The document with its generated section replaced, or appended if it has none."""
    marker = f"\n{SECTION}\n{'-' * len(SECTION)}\n"
    head = text.split(marker)[0].rstrip("\n") if marker in text else text.rstrip("\n")
    return head + "\n\n" + "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--dcc-seeds", type=int, default=16)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "mismatch.rst")
    args = parser.parse_args(argv)
    try:
        lines = section(args.out, args.corners, args.dcc_seeds)
        text = args.output.read_text() if args.output.is_file() else ""
    except (TableError, OSError) as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 2
    args.output.write_text(replace_section(text, lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
