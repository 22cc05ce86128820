#!/usr/bin/env python3
"""doc/margins.rst from two whole sign-off runs, at 1x and at 2x tap-slice wire loads."""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.crossed_table import CrossedError, format_value, list_table  # noqa: E402
from benches.crossed_table import read_commit as read_commit_file  # noqa: E402

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")


class MarginsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False
    about: str = ""

    @property
    def limits(self):
        words = [f"at least {self.low:g}" if self.low is not None else "",
                 f"at most {self.high:g}" if self.high is not None else ""]
        return ", ".join(word for word in words if word) or "no limit"

    def margin(self, value):
        """Distance inside the limits in the row's unit, negative outside."""
        sides = [value - self.low] if self.low is not None else []
        sides += [self.high - value] if self.high is not None else []
        return min(sides, default=0.0)

    def share(self, value):
        """Margin as a share of the limit, or None where every limit is 0."""
        shares = [(value - self.low) / abs(self.low)] if self.low else []
        shares += [(self.high - value) / abs(self.high)] if self.high else []
        return min(shares) if shares else None


# configuration

def load_config(path, seen=()):
    """Rows and corner names of a configuration, its includes followed from the project root."""
    path = Path(path)
    if path in seen:
        raise MarginsError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginsError(f"{path}: {error}") from None
    rows, corners = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(ROOT / name, (*seen, path))
        rows += more_rows
        corners += more_corners
    corners += [corner["name"] for corner in data.get("corner", [])]
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise MarginsError(f"{path}: a [[spec]] without name or figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), tuple(entry.get("corners", ())),
                        bool(entry.get("stretch", False)), entry.get("about", "")))
    names = [row.name for row in rows]
    if len(names) != len(set(names)):
        raise MarginsError(f"{path}: a row name appears twice")
    return rows, corners


# one run

def read_values(text, where):
    """{row: {where: [values]}} from signoff's spec/values.csv."""
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MarginsError(f"{where}: not a values table")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise MarginsError(f"{where}:{number}: {len(line)} fields, not 5")
        try:
            value = float(line[2])
        except ValueError:
            raise MarginsError(f"{where}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MarginsError(f"{where}:{number}: {line[2]!r} is not finite")
        values.setdefault(line[0], {}).setdefault(line[1], []).append(value)
    return values


def read_report(text, where):
    """Verdict, spec items by name, stretch notes by row and the other checks' items."""
    try:
        report = json.loads(text)
        verdict, checks = report["verdict"], report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MarginsError(f"{where}: not a signoff report ({error})") from None
    if verdict not in VERDICTS or not isinstance(checks, dict):
        raise MarginsError(f"{where}: verdict {verdict!r} or its checks are not readable")
    items, stretch = {}, {}
    for check, result in checks.items():
        try:
            for item in result["items"]:
                items[(check, item["name"])] = item
            for note in result.get("notes", []):
                match = re.match(r"stretch row (\w[\w.+-]*), ([^:]+): (.*)$", note)
                if check == "spec" and match:
                    stretch[match[1]] = match[2]
        except (KeyError, TypeError) as error:
            raise MarginsError(f"{where}: check {check} is not readable ({error})") from None
    return {"verdict": verdict, "items": items, "stretch": stretch,
            "statuses": {check: result.get("status") for check, result in checks.items()},
            "not_run": report.get("not_run", [])}


def read_verdict_line(text, where):
    lines = [line for line in text.splitlines() if line.startswith("SIGNOFF ")]
    if not lines:
        raise MarginsError(f"{where}: no verdict line")
    return lines[-1]


def read_commit(text, where):
    try:
        return read_commit_file(text, where)
    except CrossedError as error:
        raise MarginsError(str(error)) from None


def read_run(folder):
    folder = Path(folder)
    paths = {"report": folder / "report.json", "values": folder / "spec" / "values.csv",
             "log": folder.with_suffix(".log")}
    for path in paths.values():
        if not path.is_file():
            raise MarginsError(f"{path} is missing")
    run = read_report(paths["report"].read_text(), str(paths["report"]))
    run["values"] = read_values(paths["values"].read_text(), str(paths["values"]))
    run["verdict_line"] = read_verdict_line(paths["log"].read_text(errors="replace"), str(paths["log"]))
    if not run["verdict_line"].startswith(f"SIGNOFF {run['verdict']} "):
        raise MarginsError(f"{paths['log']}: the verdict line disagrees with report.json ({run['verdict']})")
    run["folder"] = folder
    run["finished"] = datetime.datetime.fromtimestamp(
        paths["report"].stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return run


# judged as signoff left it

def item_word(run, row):
    """signoff's own status of a row in one run, as it came."""
    if row.stretch:
        word = run["stretch"].get(row.name)
        return f"stretch, {word}" if word else "stretch, not reported"
    item = run["items"].get(("spec", row.name))
    if item is None:
        return "not in the run"
    word = item["status"]
    if "pending" in item:
        word += ", on the pending list"
    return word


def worst_value(row, values):
    """The value that lies least inside the row's limits, first of equals."""
    if not values:
        return None
    return min(values, key=row.margin)


def places(row, runs, corners):
    """Where a row has values in either run, the configuration's corners first."""
    found = [where for run in runs for where in run["values"].get(row.name, {})]
    ordered = [corner for corner in corners if corner in found]
    return ordered + sorted(set(found) - set(ordered))


def format_share(row, value):
    if value is None:
        return "-"
    share = row.share(value)
    if share is None:
        return "limit 0"
    return f"{100 * share:+.1f} %"


def source(row):
    return "model" if row.figure.startswith("model.") else "schematic"


def margin_rows(rows, corners, runs):
    lines = []
    for row in rows:
        wheres = places(row, runs, corners)
        words = [item_word(run, row) for run in runs]
        if not wheres:
            lines.append([f"``{row.name}``", source(row), "-", row.limits, row.unit or "-",
                          *["-"] * (2 * len(runs)), *words])
            continue
        for where in wheres:
            cells = [f"``{row.name}``", source(row), where, row.limits, row.unit or "-"]
            for run in runs:
                value = worst_value(row, run["values"].get(row.name, {}).get(where, []))
                cells += [format_value(value), format_share(row, value)]
            lines.append(cells + words)
    return lines


def summary(rows, corners, runs, labels, tightest=10):
    """The rows that missed in either run and the tightest margins of the last run."""
    entries = []
    for row in rows:
        if row.stretch:
            continue
        for where in places(row, runs, corners):
            shares = []
            for run in runs:
                value = worst_value(row, run["values"].get(row.name, {}).get(where, []))
                shares.append(None if value is None else row.share(value))
            if shares[-1] is not None:
                entries.append((row, where, shares))
    missed = [(row, where, shares) for row, where, shares in entries
              if any(share is not None and share < 0 for share in shares)]
    # a row that sits exactly on its limit in every run is a stimulus range, such as the
    # duty-cycle bench's 42 and 58 % inputs, not a margin
    held = sorted((entry for entry in entries if entry not in missed
                   and any(share != 0 for share in entry[2] if share is not None)),
                  key=lambda e: e[2][-1])
    lines = []
    if missed:
        lines.append("Rows with a negative margin in either run:")
        lines.append("")
        for row, where, shares in missed:
            cells = ", ".join(f"{label} {'-' if share is None else f'{100 * share:+.1f} %'}"
                              for label, share in zip(labels, shares))
            lines.append(f"* ``{row.name}`` at {where}: {cells}")
        lines.append("")
    lines.append(f"The {tightest} smallest margins among the rows that hold at {labels[-1]}, "
                 "leaving out rows that sit exactly on their limit in every run:")
    lines.append("")
    for row, where, shares in held[:tightest]:
        cells = ", ".join(f"{label} {'-' if share is None else f'{100 * share:+.1f} %'}"
                          for label, share in zip(labels, shares))
        lines.append(f"* ``{row.name}`` at {where}: {cells}")
    return "\n".join(lines) + "\n"


def other_items(runs):
    names = list(dict.fromkeys(key for run in runs for key in run["items"] if key[0] != "spec"))
    lines = []
    for check, name in names:
        cells = [f"``{check}``", f"``{name}``"]
        for run in runs:
            item = run["items"].get((check, name))
            cells.append("not in the run" if item is None else
                         item["status"] + ", on the pending list" * ("pending" in item))
        lines.append(cells)
    return lines


INTRO = """\
Margins at 1x and 2x wire loads
===============================

Every local net of the lane carries an estimated wire load of 0.15 fF. The tap slices
(``mux2_cml``, ``predriver``, ``fai`` and the slice itself) take theirs from the parameter
``wire_slice`` instead, which ``circuits/wire/1x.sp`` sets to 0.15 fF and
``circuits/wire/2x.sp`` to 0.3 fF, so ``signoff run ... -D wire=2x`` doubles the loads of the
FAI-peaked path while the rest of the lane keeps its own. The whole sign-off is run once
each way, and every row of the locked limits and of the project's own configuration is given
below at every corner where it ran.

The margin is the figure's distance inside its limit as a share of the limit:
``(figure - min) / |min|`` for a lower limit and ``(max - figure) / |max|`` for an upper one,
the smaller of the two where a row has both. A negative margin is a miss. A limit of 0 (no bit error,
no negative slack) has no share, so such rows give the figure alone. Where a bench prints a
figure more than once at a corner, the value shown is the one nearest its limit. The status
columns are signoff's own for the row over all its corners, as ``report.json`` holds it.
"""


def document(rows, corners, runs, labels, config, commit):
    parts = [INTRO]
    sha, changed = commit
    parts.append("Runs\n----\n")
    text = (f"This file is generated by ``benches/margins_table.py`` from two whole runs of "
            f"``signoff run {config}`` made outside CI by the commands of ``make margins`` on commit {sha[:7]}"
            + (f", with {changed} files changed in the tree" if changed else "")
            + ". Rows of the model bench come from the model, built on transistor runs of the same corner, "
            "and every other figure from the schematic (transistors with estimated wire loads, no "
            "layout).")
    parts.append(textwrap.fill(text, 96) + "\n")
    parts.append(list_table(["wire loads", "folder", "finished", "verdict"],
                            [[label, f"``{run['folder']}``", run["finished"], f"``{run['verdict_line']}``"]
                             for label, run in zip(labels, runs)]) + "\n")

    parts.append("Summary\n-------\n")
    parts.append(summary(rows, corners, runs, labels))
    parts.append("Rows\n----\n")
    header = ["row", "from", "corner", "limit", "unit"]
    for label in labels:
        header += [f"figure {label}", f"margin {label}"]
    header += [f"signoff {label}" for label in labels]
    parts.append(list_table(header, margin_rows(rows, corners, runs)) + "\n")

    lines = other_items(runs)
    if lines:
        parts.append("Other checks\n------------\n")
        parts.append(list_table(["check", "item"] + [f"signoff {label}" for label in labels], lines) + "\n")
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs=2, type=Path, help="the 1x and the 2x run folders")
    parser.add_argument("--config", default="signoff/arkpeak.toml")
    parser.add_argument("--commit", type=Path, help="the commit file written before the runs")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "margins.rst")
    args = parser.parse_args(argv)
    try:
        rows, corners = load_config(ROOT / args.config)
        runs = [read_run(folder) for folder in args.runs]
        commit_file = args.commit or args.runs[0].parent / "commit.txt"
        if not commit_file.is_file():
            raise MarginsError(f"{commit_file} is missing")
        commit = read_commit(commit_file.read_text(), str(commit_file))
        text = document(rows, corners, runs, ["1x", "2x"], args.config, commit)
    except MarginsError as error:
        print(f"margins_table: {error}", file=sys.stderr)
        return 2
    args.output.write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
