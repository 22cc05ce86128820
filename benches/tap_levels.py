#!/usr/bin/env python3
"""Settled far-end level per code unit of each tap, from DC operating points of the lane's
tap slices, driver, tap DACs, pads, channel and far end."""

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

TAPS = ("pre", "main", "post")
CODE_BITS = {"pre": 4, "main": 6, "post": 5}
FULL_CODE = {"pre": 15, "main": 63, "post": 31}
SUM_OF_CODES = 63

# Codes read for the code law. Straight lines between them stay within 0.1 % of every code's
# own level at ss, at less than half the CPU of reading them all.
LAW_CODES = {
    "pre": list(range(1, 16)),
    "main": [1, 2, 4, 8, 12, 16, 17, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 63],
    "post": [1, 2, 3, 4, 6, 8, 12, 16, 20, 24, 28, 31],
}
SLICE_SIZE = {"pre": 2, "main": 5, "post": 3}
TAP_SLICE = ROOT / "circuits" / "tap_slice.sp"
CHANNEL = ROOT / "circuits" / "channel" / "channel.sp"

# far end, pad, then each tap's tail voltage and the current from its pair into its DAC
COLUMNS = ("far", "pad", "vtail_pre", "vtail_main", "vtail_post",
           "itail_pre", "itail_main", "itail_post")
POINT_LINE = re.compile(r"^point (\S+) (.+)$")


class LevelError(RuntimeError):
    pass


def point_name(codes, data):
    """Name of an operating point: codes and data bits of pre, main and post."""
    return "_".join(f"{tap}{codes[tap]}d{data[tap]}" for tap in TAPS)


def deck(header_lines, points, vdd):
    """DC deck that prints one 'point NAME values' line for each (codes, data) point.

    vdd (V) is the corner's supply, which the code and data pins take when high."""
    lines = [
        "Tap levels at DC",
        *header_lines,
        f".include {TAP_SLICE}",
        f".include {CHANNEL}",
        ".param wire_c=0.15f",
        "Vsupply vdd 0 {vdd}",
        "Vterm vterm 0 {vdd}",
        "Xbias vdd vbn_mux vbn_pd vbn_fai vbn_dac vdd 0 bias",
        "",
        "* codes, each point sets them in the control section",
    ]
    for tap in TAPS:
        lines += [f"V{tap}{k} {tap}{k} 0 0" for k in range(CODE_BITS[tap])]
    pins = {tap: [f"{tap}{k}" for k in range(CODE_BITS[tap])] for tap in TAPS}
    pins = {tap: names + ["0"] * (6 - len(names)) for tap, names in pins.items()}
    lines += [f"Xdac_{tap} {' '.join(pins[tap])} tail_{tap} vbn_dac vdd 0 tap_dac" for tap in TAPS]
    lines += [
        "",
        "* mux clocks held high, so each slice passes its even input",
        "Vck ck_src 0 {vdd}",
        "Vckb ckb_src 0 0",
        "Rck ck_src ck 50",
        "Rckb ckb_src ckb 50",
        "",
        "* static data into the tap slices",
    ]
    for tap in TAPS:
        lines += [
            f"V{tap}d {tap}d_src 0 0",
            f"V{tap}db {tap}db_src 0 {{vdd}}",
            f"R{tap}d {tap}d_src {tap}d 50",
            f"R{tap}db {tap}db_src {tap}db 50",
            f"Xslice_{tap} {tap}d {tap}db {tap}d {tap}db ck ckb g{tap}_p g{tap}_n vbn_mux vbn_pd vbn_fai vdd 0 "
            f"tap_slice size={SLICE_SIZE[tap]}",
            f"Vmeter_{tap} pair_{tap} tail_{tap} 0",
        ]
    lines += [
        "",
        "* driver, pads, channel and far end as in the lane",
        "Xdrv gmain_p gmain_n gpre_p gpre_n gpost_p gpost_n pair_main pair_pre pair_post txp txn "
        "vdd 0 driver",
        "Xpadp txp vdd 0 pad_esd",
        "Xpadn txn vdd 0 pad_esd",
        "Xchannel txp txn rxp rxn 0 channel",
        "Rfar_p rxp vterm 50",
        "Rfar_n rxn vterm 50",
        "",
        "* Without the 1 Tohm shunts the op of main 12 at data 0 after data 1 failed at tt on the",
        "* two-unit replica bias, and every later point with it; with them the levels are those",
        "* of a run with gmin at 1e-13 to 5 uV (design note \"Lane operating point under KLU\")",
        ".options rshunt=1e12",
        ".control",
    ]
    # the code and data sources are altered in place: an alterparam needs a reset of the
    # circuit before each point, which took 26 % more CPU for the same levels (main law, tt)
    for codes, data in points:
        for tap in TAPS:
            lines += [f"alter v{tap}{k} dc={vdd * ((codes[tap] >> k) & 1):.6g}"
                      for k in range(CODE_BITS[tap])]
            lines += [f"alter v{tap}d dc={vdd * data[tap]:.6g}",
                      f"alter v{tap}db dc={vdd * (1 - data[tap]):.6g}"]
        lines += [
            "op",
            "let far = v(rxp) - v(rxn)",
            "let pad = v(txp) - v(txn)",
            "let vtail_pre = v(tail_pre)",
            "let vtail_main = v(tail_main)",
            "let vtail_post = v(tail_post)",
            "let itail_pre = i(vmeter_pre)",
            "let itail_main = i(vmeter_main)",
            "let itail_post = i(vmeter_post)",
            f'echo "point {point_name(codes, data)} '
            + " ".join(f"$&{name}" for name in COLUMNS) + '"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(text, points):
    """Values of every point by name. A point missing, printed twice or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        name, values = match.group(1), match.group(2).split()
        if name in found:
            raise LevelError(f"point {name} is printed twice")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise LevelError(f"point {name} has a value that is not a number: {values}") from None
        if len(numbers) != len(COLUMNS) or not all(np.isfinite(numbers)):
            raise LevelError(f"point {name} has {len(numbers)} values, not {len(COLUMNS)} "
                             f"finite ones")
        found[name] = dict(zip(COLUMNS, numbers))
    wanted = [point_name(codes, data) for codes, data in points]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LevelError("no values for the points " + ", ".join(missing))
    return {name: found[name] for name in wanted}


def alone(tap, code):
    """The two points of one tap on its own: its data at 1 and at 0, the others at code 0."""
    codes = {name: (code if name == tap else 0) for name in TAPS}
    return [(codes, {name: int(name == tap) for name in TAPS}),
            (codes, {name: 0 for name in TAPS})]


def toggles(codes):
    """All zeros, all ones, and each tap at 1 with the others at 0."""
    points = [(codes, {tap: 0 for tap in TAPS}), (codes, {tap: 1 for tap in TAPS})]
    points += [(codes, {name: int(name == tap) for name in TAPS}) for tap in TAPS if codes[tap]]
    return points


def run(corner, folder, points, name="tap_levels"):
    """One DC deck of the points in its own folder. Returns the values by point and the CPU."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = [f".include {corner['SIGNOFF_HEADER']}", f".include {corner['SIGNOFF_NETLIST']}"]
    path = folder / f"{name}.cir"
    path.write_text(deck(header, points, corner["vdd"]))
    cpu = spice.run(folder, path)
    return parse_points((folder / f"{name}.log").read_text(errors="replace"), points), cpu


def law_codes(tap, code):
    """Codes at which one tap's level is read: the lane's sum of 63 where the registers allow
    it, main taking up the rest behind pre or post, and post then pre behind main."""
    if tap != "main":
        return {"pre": 0, "post": 0, tap: code, "main": SUM_OF_CODES - code}
    post = min(FULL_CODE["post"], SUM_OF_CODES - code)
    pre = min(FULL_CODE["pre"], SUM_OF_CODES - code - post)
    return {"pre": pre, "main": code, "post": post}


def law_points(tap):
    """The law's codes of one tap, its data at 1 and at 0 with every other tap's data at 0."""
    points = []
    for code in LAW_CODES[tap]:
        codes = law_codes(tap, code)
        points += [(codes, {name: int(name == tap) for name in TAPS}),
                   (codes, {name: 0 for name in TAPS})]
    return points


def law_levels(tap, values):
    """[code, far-end level per unit in mV] at the law's codes of one tap, from the values."""
    points = law_points(tap)
    levels = []
    for code, on, off in zip(LAW_CODES[tap], points[0::2], points[1::2]):
        step = values[point_name(*on)]["far"] - values[point_name(*off)]["far"]
        levels.append([code, round(step * 1e3 / code, 5)])
    return levels


def _law_job(job):
    corner, folder, tap = job
    try:
        values, cpu = run(corner, folder, law_points(tap), name=f"code_law_{tap}")
        return law_levels(tap, values), cpu, None
    except (LevelError, spice.SpiceError) as error:
        return None, 0.0, f"{tap}: {error}"


def code_law(corner, folder, workers=3):
    """Far-end level per unit of every tap at the law's codes, one deck a tap side by side.
    Returns ({tap: [[code, mV], ...]}, CPU seconds)."""
    jobs = [(corner, Path(folder) / f"code_law_{tap}", tap) for tap in TAPS]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        results = list(pool.map(_law_job, jobs))
    failures = [message for _, _, message in results if message]
    if failures:
        raise LevelError("DC tap levels failed: " + "; ".join(failures))
    return ({tap: levels for tap, (levels, _, _) in zip(TAPS, results)},
            sum(cpu for _, cpu, _ in results))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "tap_levels" / args.corner

    # imported here, because model_blocks takes the code law from this module
    from benches import lane, model_blocks

    singles = {"pre": (1, 2, 4, 8, 15), "main": (1, 2, 4, 8, 15, 21, 31, 42, 44, 48, 63),
               "post": (1, 2, 4, 8, 15, 19, 21, 31)}
    sets = [(0, 63, 0), (0, 42, 21), (15, 48, 0), (0, 44, 19), (2, 42, 19), (4, 40, 19),
            (0, 48, 15), (15, 27, 21)]
    points = []
    for tap, codes in singles.items():
        for code in codes:
            points += alone(tap, code)
    for pre, main, post in sets:
        points += toggles({"pre": pre, "main": main, "post": post})
    unique = []
    for point in points:
        if point not in unique:
            unique.append(point)
    try:
        corner = model_blocks.corner_setup(args.corner, folder)
        values, cpu = run(corner, folder, unique)
    except (LevelError, spice.SpiceError, model_blocks.BlocksError, lane.LaneError) as error:
        print(f"tap_levels: {error}", file=sys.stderr)
        return 2

    def far(codes, data):
        return values[point_name(codes, data)]["far"] * 1e3

    print(f"corner {args.corner}, cpu {cpu:.1f} s")
    for tap, codes in singles.items():
        for code in codes:
            on, off = alone(tap, code)
            point = values[point_name(*on)]
            print(f"alone {tap:4s} {code:2d}: {(far(*on) - far(*off)) / code:8.4f} mV a unit, "
                  f"tail {point['vtail_' + tap]:.4f} V, "
                  f"{point['itail_' + tap] * 1e6 / code:7.2f} uA a unit")
    for pre, main, post in sets:
        codes = {"pre": pre, "main": main, "post": post}
        zeros = far(codes, {tap: 0 for tap in TAPS})
        ones = far(codes, {tap: 1 for tap in TAPS})
        parts = []
        for tap in TAPS:
            if codes[tap]:
                step = far(codes, {name: int(name == tap) for name in TAPS}) - zeros
                parts.append(f"{tap} {step / codes[tap]:8.4f}")
        print(f"set {pre:2d} {main:2d} {post:2d}: ones-zeros {ones - zeros:8.3f} mV, "
              f"a unit: " + ", ".join(parts))

    # the pulse runs' solve applied to DC sums of the taps' single steps
    runs = [(0, 63, 0), (0, 42, 21), (15, 48, 0)]
    matrix, sums = [], []
    for pre, main, post in runs:
        codes = {"pre": pre, "main": main, "post": post}
        zeros = far(codes, {tap: 0 for tap in TAPS})
        sums.append(sum(far(codes, {name: int(name == tap) for name in TAPS}) - zeros
                        for tap in TAPS if codes[tap]))
        matrix.append([pre, main, post])
    solved = np.linalg.solve(np.array(matrix, float), np.array(sums))
    print("dc solve of the run code sets: " + ", ".join(
        f"{tap} {value:8.4f}" for tap, value in zip(TAPS, solved)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
