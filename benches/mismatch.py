#!/usr/bin/env python3
"""Threshold mismatch of the driver's cells at DC: sensitivity and fixed seeds."""

import argparse
import ast
import math
import operator
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dcc_runs, spice, stated  # noqa: E402

CELLS = ["mux2_cml", "predriver", "fai", "driver", "tap_dac", "bias", "pad_esd"]
TAP_SLICE = ROOT / "circuits" / "tap_slice.sp"

# Pelgrom, as in the duty-cycle bench: sigma Vth = 25 mV / sqrt(nfin)
SIGMA_VTH_ONE_FIN = dcc_runs.SIGMA_VTH_ONE_FIN

# CI runs seeds 1 to 8, make mismatch 1 to 32
SEEDS = 8
WORKERS = 3

# The muxes pass their even input while ck is high and their odd input while it is low. The
# slices deck holds every slice in both phases; the decks of states hold them in one phase,
# and the figures of the other come from the gates' difference between the phases times each
# deck's response to its gates, as the slice devices' do. Figures of the odd phase carry
# ODD at the end of their names.
PHASES = ("even", "odd")
PHASE_TAG = {"even": "", "odd": "o"}
ODD = "_odd"

# The bias lines draw no DC current, so a bias device moves a deck's figures only through the
# four line voltages. Each bias device is shifted once in a deck of the bias alone, and each
# deck steps each line by LINE_STEP_V through a 0 V source between the bias and its consumers;
# the two first-order responses are chained. --direct-bias shifts the bias devices in every
# deck instead.
BIAS_LINES = ("vbn_mux", "vbn_pd", "vbn_fai", "vbn_dac")
LINE_STEP_V = 1e-3

# The driver gates draw no DC current either, so a slice device moves a state's figures
# only through the gates of that state's three slices. Each slice device is shifted once, in
# the slices deck, and each deck of states steps each of its six gates by GATE_STEP_V through
# a 0 V source between slice and driver; --direct-slices shifts them in every deck instead.
GATE_STEP_V = 1e-3

# A device that carries less than this at the nominal point of a deck (a pass gate, a static
# inverter, an off cell, clamp or mux pair, up to 0.6 uA of leakage at ss) moves no figure of
# that deck by more than a fraction of a millivolt, so its op is skipped there to keep the
# bench within its CPU; --every-pair runs them all.
IDLE_CURRENT = 1e-6

# Dip of the main tail at main 63 during the edges, taken off this bench's static main tail at
# main 63: the predriver bench's own figure at the corner, which its row
# predriver_tail_dip_stated holds to this value. The lane's trained codes (main 43 to 45) dip
# less from a higher static tail.
TAIL_DIP_V = stated.TAIL_DIP_V

# The lane's lowest pad, channel and edges included. This bench moves it with its own DC
# output low at main 63, the lane's drop from vdd scaled as the DC drop is; the lane's row
# lane_output_low_stated holds the lane's own lowest pad at or above it.
LANE_OUTPUT_LOW_V = stated.LANE_OUTPUT_LOW_V

MAIN_PLUS_POST = 63
POST_CODES = range(0, 23)
PRE_FULL = 15
TAP_SIZES = {"main": 5, "post": 3, "pre": 2}
CODE_BITS = {"main": 6, "post": 5, "pre": 4}

# elementary figures printed for each seed, beside their sigma from the sensitivity
ELEMENTARY_PRINTED = ["i_main_ma", "tail_main_v", "output_low_v", "db_22", "step_0", "step_15",
                      "step_21", "mux_swing_main_p", "pre_swing_main_p", "steering_main_q0s"]

# mux outputs inside tap_slice, as its netlist names them
MUX_OUTPUTS = ("mp", "mn")

# physical instances and the cell each one is; a pad clamp has no matching role and keeps
# its nominal threshold
INSTANCES = {
    "bias": ("bias", {}),
    "slice_main": ("tap_slice", {"size": TAP_SIZES["main"]}),
    "slice_post": ("tap_slice", {"size": TAP_SIZES["post"]}),
    "slice_pre": ("tap_slice", {"size": TAP_SIZES["pre"]}),
    "dac_main": ("tap_dac", {}),
    "dac_post": ("tap_dac", {}),
    "dac_pre": ("tap_dac", {}),
    "driver": ("driver", {}),
}
BLOCK_OF = {"bias": "bias", "slice_main": "slices", "slice_post": "slices", "slice_pre": "slices",
            "dac_main": "dacs", "dac_post": "dacs", "dac_pre": "dacs", "driver": "driver"}

FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|no convergence|"
                   r"simulation interrupted|cannot|could not|unknown subckt|undefined|"
                   r"iteration limit)", re.IGNORECASE)
CASE_LINE = re.compile(r"^case (\S+)\s*$")
VALUE_LINE = re.compile(r"^(\S+)\s+=\s+(\S+)\s*$")


class MismatchError(RuntimeError):
    """A netlist, run or record that gives no figure."""


# Netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_params(words):
    """Positional words and key=value parameters of a card, braces kept as one value."""
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = re.findall(r"\S+=\{[^}]*\}|\S+", text)
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(token)
    return positional, params


def parse_subckts(text):
    """Subcircuits by lower-case name: ports, default parameters and body lines."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"nested .subckt {words[1]} in {current['name']}")
            positional, params = split_params(words[1:])
            if not positional:
                raise MismatchError(f"nameless .subckt: {line}")
            current = {"name": positional[0], "ports": positional[1:], "params": params, "body": []}
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f".ends outside a subcircuit: {line}")
            cells[current["name"].lower()] = current
            current = None
        elif current is not None:
            current["body"].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current['name']} has no .ends")
    return cells


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
              ast.UAdd: operator.pos}


def evaluate(expression, params):
    """Value of a plain-number or braced arithmetic parameter expression."""
    text = str(expression).strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MismatchError(f"can't read the expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise MismatchError(f"{expression!r}: no parameter {node.id}")
            return evaluate(params[node.id.lower()], {})
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        raise MismatchError(f"{expression!r}: unsupported term")

    return value(tree)


def fin_count(expression, params):
    fins = evaluate(expression, params)
    if not math.isfinite(fins) or fins < 1 or abs(fins - round(fins)) > 1e-9:
        raise MismatchError(f"nfin={expression} gives {fins}, not a whole number of fins")
    return int(round(fins))


def copy_cell(cells, cell, copy_name, params, prefix, devices, out):
    """Write a copy of `cell` named copy_name, and copies of the cells under it, into out.

    params are the instance's parameters, already evaluated. Every transistor gets its fin
    count as a number and a delvtrand of 0, and is listed in devices as (path, nfin, model).
    """
    if cell.lower() not in cells:
        raise MismatchError(f"the netlist has no cell {cell}")
    definition = cells[cell.lower()]
    scope = {key: evaluate(value, {}) if not re.search(r"[a-df-z_]", value.strip("{}"), re.I)
             else value for key, value in definition["params"].items()}
    scope.update(params)
    unknown = set(params) - set(definition["params"])
    if unknown:
        raise MismatchError(f"{cell} takes no parameter " + ", ".join(sorted(unknown)))
    body = []
    for line in definition["body"]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            positional, device_params = split_params(words)
            if "delvtrand" in device_params:
                raise MismatchError(f"{words[0]} in {cell} already has a delvtrand")
            if "nfin" not in device_params:
                raise MismatchError(f"transistor without nfin: {line}")
            if len(positional) != 6:
                raise MismatchError(f"transistor without four nodes and a model: {line}")
            fins = fin_count(device_params["nfin"], scope)
            device_params["nfin"] = str(fins)
            device_params["delvtrand"] = "0"
            devices.append((f"{prefix}.{words[0].lower()}", fins, positional[5].lower()))
            body.append(" ".join(positional + [f"{key}={value}" for key, value in device_params.items()]))
        elif kind == "x":
            positional, child_params = split_params(words)
            child = positional[-1]
            child_copy = f"{copy_name}_{words[0].lower()}"
            evaluated = {key: evaluate(value, scope) for key, value in child_params.items()}
            copy_cell(cells, child, child_copy, evaluated, f"{prefix}.{words[0].lower()}", devices, out)
            body.append(" ".join(positional[:-1] + [child_copy]
                                 + [f"{key}={value}" for key, value in child_params.items()]))
        else:
            body.append(line)
    defaults = " ".join(f"{key}={params.get(key, value)}" for key, value in definition["params"].items())
    out.append(f".subckt {copy_name} {' '.join(definition['ports'])} {defaults}".rstrip())
    out += body
    out.append(f".ends {copy_name}")
    out.append("")


def instance_copies(cells):
    """Per-instance copies of every mismatched block, and their transistors.

    Returns the netlist text of the copies and a list of (instance, path inside it, nfin,
    model) in the order of INSTANCES and of the netlist.
    """
    out, devices = ["* per-instance copies, fins evaluated, delvtrand on every transistor", ""], []
    for instance, (cell, params) in INSTANCES.items():
        found = []
        copy_cell(cells, cell, f"mm_{instance}", dict(params), "", found, out)
        if not found:
            raise MismatchError(f"{instance} ({cell}) holds no transistor")
        devices += [(instance, path.lstrip("."), fins, model) for path, fins, model in found]
    return "\n".join(out) + "\n", devices


def sigma_of(fins):
    return SIGMA_VTH_ONE_FIN / math.sqrt(fins)


def seed_shifts(devices, seed):
    """delvtrand of every device for one seed.

    Each instance draws from numpy default_rng((seed, k)), k its place in INSTANCES, in the
    order of its netlist, so that a change of one block leaves the draws of the others.
    """
    order = list(INSTANCES)
    streams = {}
    shifts = []
    for instance, _, fins, _ in devices:
        if instance not in streams:
            streams[instance] = np.random.default_rng((seed, order.index(instance)))
        shifts.append(float(streams[instance].normal(0.0, sigma_of(fins))))
    return shifts


# Deck

def bit(code, k):
    return (code >> k) & 1


def states():
    """DC states of the DAC and driver copies: de-emphasis codes, main at full code in both
    data states, and the pre tap at full code in both data states.

    Each state names the data of the three slices that drive it.
    """
    result = []
    for post in POST_CODES:
        for kind, post_data in (("transition", 0), ("steady", 1)):
            result.append({"name": f"q{post}{kind[0]}", "main": MAIN_PLUS_POST - post, "post": post,
                           "pre": 0, "main_data": 1, "post_data": post_data, "pre_data": 1})
    result.append({"name": "q0n", "main": MAIN_PLUS_POST, "post": 0, "pre": 0,
                   "main_data": 0, "post_data": 1, "pre_data": 1})
    for name, pre_data in (("r15", 1), ("r15n", 0)):
        result.append({"name": name, "main": MAIN_PLUS_POST - PRE_FULL, "post": 0, "pre": PRE_FULL,
                       "main_data": 1, "post_data": 1, "pre_data": pre_data})
    return result


def slice_states():
    return [(tap, data) for tap in ("main", "post", "pre") for data in (1, 0)]


def slice_copies():
    """Every slice copy of the slices deck: each tap in each data state and clock phase."""
    return [(tap, data, phase) for phase in PHASES for tap, data in slice_states()]


def gates(tap, data):
    return f"g_{tap}{data}_p", f"g_{tap}{data}_n"


def slice_outputs(tap, data, phase):
    tag = PHASE_TAG[phase]
    return f"s_{tap}{data}{tag}_p", f"s_{tap}{data}{tag}_n"


def bias_and_slices(slices, gated=False):
    """The bias, and a copy of each tap slice for each (tap, data, phase) of slices.

    With gated, each slice output reaches the driver gate of the same name through a 0 V
    source. Returns the instance lines and the net of the DAC bias. This is the only place
    that knows the ports of bias and tap_slice.
    """
    lines = ["Xbias vdd " + " ".join(f"{line}_b" for line in BIAS_LINES) + " vdd 0 mm_bias"]
    lines += [f"Vl_{line} {line} {line}_b 0" for line in BIAS_LINES]
    for tap, data, phase in slices:
        p, n = slice_outputs(tap, data, phase)
        clocks = "ck ckb" if phase == "even" else "ckb ck"
        lines.append(f"Xsl_{tap}{data}{PHASE_TAG[phase]} d{data} db{data} d{data} db{data} {clocks} {p} {n} "
                     f"vbn_mux vbn_pd vbn_fai vdd 0 mm_slice_{tap}")
        if gated:
            for side, net, gate in zip("pn", (p, n), gates(tap, data)):
                lines.append(f"Vg_{tap}{data}_{side} {gate} {net} 0")
    return lines, "vbn_dac"


def slice_probes(tap, data, phase):
    tag = PHASE_TAG[phase]
    p, n = slice_outputs(tap, data, phase)
    inner = [f"xsl_{tap}{data}{tag}.{node}" for node in MUX_OUTPUTS]
    return {"mux_p": inner[0], "mux_n": inner[1], "pre_p": p, "pre_n": n}


def gate_probe(tap, data, side, phase):
    """Name of a driver gate's voltage among the slices deck's probes."""
    return f"pre_{side}_{tap}{data}{PHASE_TAG[phase]}"


def groups(phase="even"):
    """Decks of the bench: the states of each, and the slice copies it holds.

    The first deck holds every slice copy and no state, for the swings and for each slice
    device's change of every driver gate. Each later deck holds one state and the three
    slices that drive it, in `phase`. A deck with every state at once would be cheaper in
    devices, but ngspice applies each .nodeset with a search over every node, so the cost of
    a warm-started op grows with the square of the deck.
    """
    result = [{"states": [], "slices": slice_copies()}]
    for state in states():
        wanted = {(tap, state[f"{tap}_data"]) for tap in ("main", "post", "pre")}
        result.append({"states": [state],
                       "slices": [(tap, data, phase) for tap, data in slice_states() if (tap, data) in wanted]})
    return result


def placements(group):
    """Top-level copies of each physical instance in a deck, as ngspice names them."""
    result = {"bias": ["xbias"]}
    for tap in ("main", "post", "pre"):
        result[f"slice_{tap}"] = [f"xsl_{tap}{data}{PHASE_TAG[phase]}"
                                  for item, data, phase in group["slices"] if item == tap]
        result[f"dac_{tap}"] = [f"xdac_{tap}_{state['name']}" for state in group["states"]]
    result["driver"] = [f"xdrv_{state['name']}" for state in group["states"]]
    return result


def state_lines(state, vbn_dac):
    name = state["name"]
    lines = [f"* state {name}: pre {state['pre']}, main {state['main']}, post {state['post']}"]
    for tap in ("main", "post", "pre"):
        code = state[tap]
        rails = ["vdd" if bit(code, k) else "0" for k in range(CODE_BITS[tap])]
        rails += ["0"] * (6 - len(rails))
        lines.append(f"Xdac_{tap}_{name} {' '.join(rails)} dac_{tap}_{name} {vbn_dac} vdd 0 mm_dac_{tap}")
        lines.append(f"Vi_{tap}_{name} tail_{tap}_{name} dac_{tap}_{name} 0")
    main_p, main_n = gates("main", state["main_data"])
    pre_p, pre_n = gates("pre", state["pre_data"])
    post_p, post_n = gates("post", state["post_data"])
    lines += [
        f"Xdrv_{name} {main_p} {main_n} {pre_p} {pre_n} {post_p} {post_n} tail_main_{name} "
        f"tail_pre_{name} tail_post_{name} txp_{name} txn_{name} vdd 0 mm_driver",
        f"Xpadp_{name} txp_{name} vdd 0 pad_esd",
        f"Xpadn_{name} txn_{name} vdd 0 pad_esd",
        f"Rfarp_{name} txp_{name} vterm 50",
        f"Rfarn_{name} txn_{name} vterm 50",
    ]
    return lines


# pair devices of each tap in the driver, on side first for data 1 of that tap
PAIRS = {"main": ("nmainp", "nmainn"), "post": ("npostp", "npostn"), "pre": ("nprep", "npren")}
# states whose steering is judged, by tap, in both data states of the tap
STEERING_STATES = {"main": ["q0s", "q0n"], "post": ["q22t", "q22s"], "pre": ["r15", "r15n"]}
# states whose main tail and output low are judged
FULL_MAIN_STATES = ("q0s", "q0n")


def probes(group):
    """Printed vectors of a deck: name in the figures, and the ngspice expression."""
    names = {state["name"] for state in group["states"]}
    result = {}
    for name in sorted(names, key=[state["name"] for state in states()].index):
        result[f"txp_{name}"] = f"v(txp_{name})"
        result[f"txn_{name}"] = f"v(txn_{name})"
    for name in FULL_MAIN_STATES:
        if name in names:
            result[f"tail_main_{name}"] = f"v(tail_main_{name})"
    if "q0s" in names:
        result["i_main"] = "i(vi_main_q0s)"
    for tap, steering in STEERING_STATES.items():
        for name in steering:
            if name in names:
                for device in PAIRS[tap]:
                    result[f"{device}_{name}"] = f"@n.xdrv_{name}.{device}[ids]"
    if not group["states"]:
        for tap, data, phase in group["slices"]:
            for key, node in slice_probes(tap, data, phase).items():
                result[f"{key}_{tap}{data}{PHASE_TAG[phase]}"] = f"v({node})"
    return result


def current_probes(devices, group, indices=None):
    """Drain current of every copy in a deck of each device of indices (of every device
    without them), by device index."""
    where = placements(group)
    chosen = range(len(devices)) if indices is None else indices
    return {index: [f"@n.{top}.{devices[index][1]}[ids]" for top in where[devices[index][0]]]
            for index in chosen}


def idle_devices(currents, limit=IDLE_CURRENT):
    """Devices whose every copy in a deck carries less than `limit` at the nominal operating
    point. currents maps a device index to the currents of its copies."""
    idle = set()
    for index, values in currents.items():
        if not values:
            raise MismatchError(f"device {index} has no copy in the deck")
        if max(abs(value) for value in values) < limit:
            idle.add(index)
    return idle


def alter_lines(targets, value):
    return [f"alter @n.{target}[delvtrand]={value:.6e}" for target in targets]


def shift_lines(key, value, devices, where):
    """alter lines of one shift of a case: a device index shifts every copy of that device,
    a source name sets that source's voltage."""
    if isinstance(key, str):
        return [f"alter {key} dc={value:.6e}"]
    instance, path, _, _ = devices[key]
    return alter_lines([f"{top}.{path}" for top in where[instance]], value)


def _shift_order(key):
    return (1, 0, key) if isinstance(key, str) else (0, key, "")


def control_lines(cases, devices, where, printed, dump=None):
    """The .control section: an op for each case, every shift of the case before undone
    unless this case sets it again."""
    lines = [".control"]
    active = {}
    for name, shifts in cases:
        for key in sorted(set(active) - set(shifts), key=_shift_order):
            lines += shift_lines(key, 0.0, devices, where)
        for key in sorted(shifts, key=_shift_order):
            lines += shift_lines(key, shifts[key], devices, where)
        active = dict(shifts)
        lines += [f"echo case {name}", "op", f"print {printed}"]
        if dump and name == cases[0][0]:
            lines.append(f"print all > {dump}")
        lines.append("destroy all")
    lines += ["echo case end", ".endc", ".end", ""]
    return lines


def deck_head(title, header, cells_path):
    # 1 Tohm from every node to ground (under 1 pA) lets the operating point of a deck whose
    # pre tap is off converge at ss on the wider mux devices, where gmin and source stepping fail
    return [title] + list(header) + [f".include {cells_path}", ".param wire_c=0.15f",
                                     KLU_OPTIONS, "", "Vsupply vdd 0 {vdd}"]


def nodeset_lines(nodesets):
    if not nodesets:
        return []
    lines = ["* the nominal operating point, so that each op starts next to its answer"]
    lines += [f".nodeset v({node})={value:.9e}" for node, value in sorted(nodesets.items())]
    return lines + [""]


def bias_deck(header, cells_path, devices, cases, nodesets=None, dump=None, extra=()):
    """The bias alone, printing its four lines, with an op for each case."""
    lines = deck_head("Bias lines of the driver's cells at DC", header, cells_path)
    lines += ["", f"Xbias vdd {' '.join(BIAS_LINES)} vdd 0 mm_bias", ""]
    lines += nodeset_lines(nodesets)
    printed = " ".join(dict.fromkeys([f"v({line})" for line in BIAS_LINES] + list(extra)))
    return "\n".join(lines + control_lines(cases, devices, {"bias": ["xbias"]}, printed, dump))


def deck(header, cells_path, devices, cases, group, nodesets=None, dump=None, extra=()):
    """One deck: the bias, the group's slices and states at DC and, in its .control, an op for
    each case.

    cases is a list of (name, {device index: delvtrand}); every shift a case sets is undone
    before the next case unless that case sets it again. nodesets maps node to voltage, and
    dump names a file for every node voltage of the first case.
    """
    where = placements(group)
    lines = deck_head("Mismatch of the driver's cells at DC", header, cells_path)
    lines += ["Vterm vterm 0 {vdd}", "",
              "* data and clocks held static, odd copies with their clocks crossed",
              "Vck ck_src 0 {vdd}", "Vckb ckb_src 0 0", "Rck ck_src ck 50", "Rckb ckb_src ckb 50"]
    for data in (1, 0):
        lines += [f"Vd{data} d{data}_src 0 {{vdd*{data}}}", f"Vdb{data} db{data}_src 0 {{vdd*{1 - data}}}",
                  f"Rd{data} d{data}_src d{data} 50", f"Rdb{data} db{data}_src db{data} 50"]
    instance_lines, vbn_dac = bias_and_slices(group["slices"], gated=bool(group["states"]))
    lines += ["", "* bias and tap slices"] + instance_lines + [""]
    for state in group["states"]:
        lines += state_lines(state, vbn_dac) + [""]
    lines += nodeset_lines(nodesets)
    printed = " ".join(dict.fromkeys(list(probes(group).values()) + list(extra)))
    return "\n".join(lines + control_lines(cases, devices, where, printed, dump))


# Reading the runs

def parse_cases(text, names):
    """Printed values of each case of a run, by case name then probe expression.

    A case must be followed by every probe of `names`, once, as a finite number, and by no
    ngspice error; the run must reach 'case end'.
    """
    wanted = {expression.lower() for expression in names}
    cases, current, ended = {}, None, False
    for raw in text.splitlines():
        line = raw.strip()
        match = CASE_LINE.match(line)
        if match:
            current = match.group(1)
            if current == "end":
                ended = True
                current = None
                continue
            if current in cases:
                raise MismatchError(f"case {current} appears twice")
            cases[current] = {}
            continue
        if current is None:
            continue
        if FATAL.search(line) and "warning" not in line.lower():
            raise MismatchError(f"case {current}: ngspice reported: {line}")
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in wanted:
            key = match.group(1).lower()
            value = finite_value(f"case {current}: {key}", match.group(2))
            if key in cases[current]:
                raise MismatchError(f"case {current}: {key} printed twice")
            cases[current][key] = value
    if not ended:
        raise MismatchError("the run stopped before its last case")
    for name, values in cases.items():
        missing = wanted - set(values)
        if missing:
            raise MismatchError(f"case {name} lacks {len(missing)} values, e.g. {sorted(missing)[0]}")
    return cases


def finite_value(label, text):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{label} is not a number: {text}") from None
    if not math.isfinite(value):
        raise MismatchError(f"{label} = {value}")
    return value


def parse_nodes(text):
    """Node voltages from 'print all', branch currents and device values left out."""
    nodes = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match or "#" in match.group(1) or match.group(1).startswith(("@", "i(", "v(")):
            continue
        nodes[match.group(1)] = finite_value(f"node {match.group(1)}", match.group(2))
    if not nodes:
        raise MismatchError("no node voltages")
    return nodes


def by_probe(values, group):
    """Values of one case of a deck keyed by probe name rather than by expression."""
    return {key: values[expression.lower()] for key, expression in probes(group).items()}


def deemphasis_db(transition, steady):
    if not (math.isfinite(transition) and math.isfinite(steady)) or transition <= 0 or steady <= 0:
        raise MismatchError(f"levels must be positive: transition={transition}, steady={steady}")
    return -20.0 * math.log10(steady / transition)


def steering_pct(on, off):
    if on + off <= 0 or on < 0 or off < -1e-9 * on:
        raise MismatchError(f"pair currents on={on}, off={off} do not steer a tail")
    return 100.0 * on / (on + off)


def side_swings(high_state, low_state):
    """Swing a side of a pair: each output's level at data 1 less that at data 0, with the
    n output the other way round."""
    return high_state[0] - low_state[0], low_state[1] - high_state[1]


def state_figures(values, suffix=""):
    """Elementary figures of the driver's states at one operating point, read from the
    state probes whose names end in suffix."""
    def value(name):
        return values[f"{name}{suffix}"]

    result = {}
    for post in POST_CODES:
        levels = {kind: value(f"txp_q{post}{kind}") - value(f"txn_q{post}{kind}") for kind in "ts"}
        result[f"db_{post}"] = deemphasis_db(levels["t"], levels["s"])
    for post in POST_CODES[:-1]:
        result[f"step_{post}"] = result[f"db_{post + 1}"] - result[f"db_{post}"]
    result["i_main_ma"] = 1e3 * value("i_main")
    for name in FULL_MAIN_STATES:
        tag = "" if name == "q0s" else f"_{name}"
        result[f"tail_main_v{tag}"] = value(f"tail_main_{name}")
        result[f"output_low_v{tag}"] = min(value(f"txp_{name}"), value(f"txn_{name}"))
    for tap, names in STEERING_STATES.items():
        on_device, off_device = PAIRS[tap]
        for name in names:
            on, off = value(f"{on_device}_{name}"), value(f"{off_device}_{name}")
            if on < off:
                on, off = off, on
            result[f"steering_{tap}_{name}"] = steering_pct(on, off)
    return result


def figures(values):
    """Elementary figures of one operating point, the odd clock phase's with ODD at the end
    of their names."""
    result = state_figures(values)
    result.update({f"{key}{ODD}": value for key, value in state_figures(values, ODD).items()})
    for phase in PHASES:
        tag, suffix = PHASE_TAG[phase], ODD if phase == "odd" else ""
        for tap in ("main", "post", "pre"):
            for stage in ("mux", "pre"):
                high = (values[f"{stage}_p_{tap}1{tag}"], values[f"{stage}_n_{tap}1{tag}"])
                low = (values[f"{stage}_p_{tap}0{tag}"], values[f"{stage}_n_{tap}0{tag}"])
                for side, swing in zip("pn", side_swings(high, low)):
                    result[f"{stage}_swing_{tap}_{side}{suffix}"] = swing
    return result


def sensitivity(nominal, shifted):
    """Root sum of squares over the devices of each figure's change.

    shifted maps a device to its figures with that device alone shifted by its sigma.
    """
    if not shifted:
        raise MismatchError("no device was shifted")
    sigma = {}
    for key, value in nominal.items():
        changes = [device[key] - value for device in shifted.values()]
        sigma[key] = math.sqrt(sum(change * change for change in changes))
    return sigma


def _keys(figure_set, prefix):
    keys = [key for key in figure_set if key.startswith(prefix)]
    if not keys:
        raise MismatchError(f"no figure {prefix}*")
    return keys


def summary(nominal, bound):
    """Printed figures from a set of elementary figures, each widened by `bound` (a dict of
    the same keys, 0 for the plain figures, 3 sigma for the 3-sigma ones) in the direction
    that hurts."""
    phases = [suffix for suffix in ("", ODD) if f"db_0{suffix}" in nominal]
    if not phases:
        raise MismatchError("no figure db_0")
    low = {key: nominal[key] - bound[key] for key in nominal}
    high = {key: nominal[key] + bound[key] for key in nominal}
    result = {
        "max_db": min(max(low[f"db_{post}{suffix}"] for post in POST_CODES) for suffix in phases),
        "largest_step_db": max(high[key] for key in _keys(nominal, "step_")),
        "smallest_step_db": min(low[key] for key in _keys(nominal, "step_")),
        "tail_main_v": min(low[key] for key in _keys(nominal, "tail_main_v")),
        "output_low_v": min(low[key] for key in _keys(nominal, "output_low_v")),
        "mux_swing_v": min(low[key] for key in _keys(nominal, "mux_swing_")),
        "predriver_swing_v": min(low[key] for key in _keys(nominal, "pre_swing_")),
    }
    for tap in ("main", "post", "pre"):
        result[f"steering_{tap}_pct"] = min(low[key] for key in _keys(nominal, f"steering_{tap}_"))
    return result


# the main tap's current at main 63 in both clock phases
CURRENT_KEYS = ("i_main_ma", f"i_main_ma{ODD}")


def three_sigma(nominal, sigma):
    bound = {key: 3.0 * sigma[key] for key in nominal}
    result = summary(nominal, bound)
    result["main_current_pct"] = max(300.0 * sigma[key] / nominal[key] for key in CURRENT_KEYS)
    return result


def lane_output_low(lane_low, nominal_dc, dc, vdd):
    """The lane's lowest pad moved with the DC output low: its drop from vdd scaled by the DC
    drop over the nominal DC drop, as a change of the tap current scales both."""
    if not lane_low < nominal_dc < vdd or not 0 < dc < vdd:
        raise MismatchError(f"levels out of order: lane {lane_low}, DC {nominal_dc} and {dc}, vdd {vdd}")
    return vdd - (vdd - lane_low) * (vdd - dc) / (vdd - nominal_dc)


def worst_seed(nominal, seeds):
    """Worst over the seeds of each printed figure, and the seed that gave it.

    seeds maps a seed to its elementary figures. Figures judged against a minimum take the
    lowest seed, the largest step and the main current's deviation the highest.
    """
    if not seeds:
        raise MismatchError("no seed to judge")
    zero = {key: 0.0 for key in nominal}
    per_seed = {}
    for seed, values in seeds.items():
        if set(values) != set(nominal):
            raise MismatchError(f"seed {seed} lacks figures")
        row = summary(values, zero)
        row["main_current_pct"] = max(100.0 * abs(values[key] / nominal[key] - 1.0) for key in CURRENT_KEYS)
        per_seed[seed] = row
    highest = {"largest_step_db", "main_current_pct"}
    result, which = {}, {}
    for seed in sorted(per_seed):
        for key, value in per_seed[seed].items():
            if key in result and (value <= result[key] if key in highest else value >= result[key]):
                continue
            result[key] = value
            which[key] = seed
    return result, which, per_seed


def linear_prediction(nominal, shifted, sigmas, shifts):
    """Figures of a seed as the sensitivity predicts them: each device's change scaled by its
    shift over its sigma, summed."""
    result = dict(nominal)
    for index, values in shifted.items():
        scale = shifts[index] / sigmas[index]
        for key in result:
            result[key] += (values[key] - nominal[key]) * scale
    return result


def largest_shares(nominal, shifted, devices, key, count=5):
    """The devices with the largest share of a figure's variance, largest first."""
    changes = {index: (values[key] - nominal[key]) ** 2 for index, values in shifted.items()}
    total = sum(changes.values())
    ranked = sorted(changes, key=changes.get, reverse=True)[:count]
    return [(f"{devices[index][0]}.{devices[index][1]}", changes[index] / total if total else 0.0)
            for index in ranked]


def block_shares(nominal, shifted, devices, key):
    """3-sigma of one figure from each block's devices alone."""
    totals = {}
    for index, values in shifted.items():
        block = BLOCK_OF[devices[index][0]]
        totals[block] = totals.get(block, 0.0) + (values[key] - nominal[key]) ** 2
    return {block: 3.0 * math.sqrt(total) for block, total in totals.items()}


# Bench

def chunks(items, count):
    return [items[k::count] for k in range(count) if items[k::count]]


KLU_OPTIONS = ".options klu rshunt=1e12"


def run_deck(folder, deck):
    """Run a deck on KLU and, if its operating point fails there, again on Sparse 1.3, keeping
    the failed log. The bias alone at tt lost its operating point on KLU after gmin and source
    stepping, and solved on Sparse."""
    try:
        spice.run(folder, deck)
    except spice.SpiceError:
        text = deck.read_text()
        log = folder / (deck.stem + ".log")
        lost = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
        if KLU_OPTIONS not in text or not lost:
            raise
        log.replace(folder / (deck.stem + "_klu_failed.log"))
        deck.write_text(text.replace(KLU_OPTIONS, ".options rshunt=1e12"))
        spice.run(folder, deck)


def run_cases(folder, make_deck, names, currents, cases, every_pair=False):
    """Nominal run of one deck for its node voltages and device currents, then every case
    from there on, less the shifts of devices idle in that deck.

    make_deck(cases, nodesets, dump, extra) writes the deck's text; names are its printed
    expressions and currents the drain-current probes of each device's copies. Returns each
    case's values by expression, and the number of cases run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    flat = [name for copies in currents.values() for name in copies]
    start = folder / "nominal.sp"
    start.write_text(make_deck([("nominal", {})], None, "nodes.txt", flat))
    path = folder / "mismatch.sp"
    try:
        run_deck(folder, start)
        first = parse_cases((folder / "nominal.log").read_text(errors="replace"),
                            list(dict.fromkeys(names + flat)))
        nodesets = parse_nodes((folder / "nodes.txt").read_text())
        idle = set() if every_pair else idle_devices(
            {index: [first["nominal"][name.lower()] for name in copies]
             for index, copies in currents.items()})
        kept = [case for case in cases if device_index(case[0]) not in idle]
        path.write_text(make_deck(kept, nodesets, None, ()))
        run_deck(folder, path)
    except (spice.SpiceError, OSError) as error:
        raise MismatchError(f"{folder.name}: {error}") from None
    return parse_cases((folder / "mismatch.log").read_text(errors="replace"), names), len(kept)


def device_index(case_name):
    """Device index of a case that shifts one device (d12), None for any other case."""
    return int(case_name[1:]) if re.fullmatch(r"d\d+", case_name) else None


def run_group(folder, header, cells_path, devices, cases, group, every_pair=False):
    """The cases of one deck of states, by probe name, and the number of cases run."""
    def make_deck(chosen, nodesets, dump, extra):
        return deck(header, cells_path, devices, chosen, group, nodesets, dump, extra)

    shifted = [index for index in map(device_index, (name for name, _ in cases)) if index is not None]
    runs, count = run_cases(folder, make_deck, list(probes(group).values()),
                            current_probes(devices, group, shifted), cases, every_pair)
    return {name: by_probe(values, group) for name, values in runs.items()}, count


def run_bias(folder, header, cells_path, devices, every_pair=False):
    """Line voltages of the bias alone, nominal and with each bias device at +1 sigma.

    Returns each bias device's change of every line, and the number of cases run."""
    indices = [index for index, device in enumerate(devices) if device[0] == "bias"]
    if not indices:
        raise MismatchError("the bias holds no shifted device")
    cases = [("nominal", {})] + [(f"d{index}", {index: sigma_of(devices[index][2])})
                                 for index in indices]

    def make_deck(chosen, nodesets, dump, extra):
        return bias_deck(header, cells_path, devices, chosen, nodesets, dump, extra)

    names = [f"v({line})" for line in BIAS_LINES]
    currents = {index: [f"@n.xbias.{devices[index][1]}[ids]"] for index in indices}
    runs, count = run_cases(folder, make_deck, names, currents, cases, every_pair)
    nominal = runs["nominal"]
    shifts = {}
    for index in indices:
        values = runs.get(f"d{index}", nominal)
        shifts[index] = {line: values[f"v({line})"] - nominal[f"v({line})"] for line in BIAS_LINES}
    return shifts, count


def line_cases():
    return [(f"l_{line}", {f"vl_{line}": LINE_STEP_V}) for line in BIAS_LINES]


def gate_cases(group):
    """A step of each driver gate of a deck of states, through its 0 V source."""
    return [(f"g_{tap}{data}_{side}", {f"vg_{tap}{data}_{side}": GATE_STEP_V})
            for tap, data, _ in group["slices"] for side in "pn"]


def chain(run, steps, shifts, base=None):
    """Values of cases from a run's first-order response to stepped inputs.

    steps maps a case of the run to the size of its step, shifts maps a case to its change
    of each stepped input, and base maps a case to the values that its changes are added to
    (the run's nominal values for a case without one).
    """
    nominal = run["nominal"]
    slopes = {}
    for step, size in steps.items():
        stepped = run.get(step)
        if stepped is None:
            raise MismatchError(f"the deck has no case {step}")
        slopes[step] = {key: (stepped[key] - value) / size for key, value in nominal.items()}
    result = {}
    for name, shift in shifts.items():
        start = (base or {}).get(name, nominal)
        result[name] = {key: start[key] + sum(slopes[step][key] * shift[step] for step in shift)
                        for key in nominal}
    return result


def chain_bias(run, line_shifts):
    """Values of each bias device's case in one deck's run, from the deck's response to a
    step of each line and the device's change of each line, both to first order."""
    for line in BIAS_LINES:
        if f"l_{line}" not in run:
            raise MismatchError(f"the deck has no case stepping {line}")
    steps = {f"l_{line}": LINE_STEP_V for line in BIAS_LINES}
    return chain(run, steps, {f"d{index}": {f"l_{line}": shift[line] for line in BIAS_LINES}
                              for index, shift in line_shifts.items()})


def gate_changes(slices_run, group, case, phase, reference=None):
    """A case's change of each driver gate of a deck of states, from the slices deck: the
    gates of `phase` in that case less those of the reference phase in the same case (the
    slices deck's nominal gates without one)."""
    values = slices_run.get(case, slices_run["nominal"])
    start = slices_run["nominal"] if reference is None else values
    result = {}
    for tap, data, _ in group["slices"]:
        for side in "pn":
            result[f"g_{tap}{data}_{side}"] = (values[gate_probe(tap, data, side, phase)]
                                               - start[gate_probe(tap, data, side, reference or phase)])
    return result


def chain_slices(run, slices_run, group, names, phase):
    """Values of each slice device's case (names) in one deck of states, from its change of
    the deck's gates in the slices deck and the deck's response to each gate."""
    steps = {name: GATE_STEP_V for name, _ in gate_cases(group)}
    return chain(run, steps, {name: gate_changes(slices_run, group, name, phase) for name in names})


def other_phase(run, slices_run, group, names, phase, other):
    """Values of every case (names) of a deck of states in the other clock phase: the case's
    own values moved by its gates' difference between the phases."""
    steps = {name: GATE_STEP_V for name, _ in gate_cases(group)}
    return chain(run, steps, {name: gate_changes(slices_run, group, name, other, phase) for name in names},
                 base={name: run.get(name, run["nominal"]) for name in names})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder outside signoff (default build/mismatch/<corner>)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N (default 8)")
    parser.add_argument("--every-pair", action="store_true",
                        help="shift every device in every deck, idle ones too")
    parser.add_argument("--direct-bias", action="store_true",
                        help="shift each bias device in every deck instead of chaining its "
                             "line changes with each deck's response to the lines")
    parser.add_argument("--direct-slices", action="store_true",
                        help="shift each slice device in every deck of states instead of "
                             "chaining its gate changes with each deck's response to its gates")
    parser.add_argument("--state-phase", default="even", choices=PHASES,
                        help="clock phase of the slices in the decks of states; the other "
                             "phase is chained from the slices deck (default even)")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    try:
        cfg = dcc_runs.setup(args.corner, CELLS)
        corner = cfg["name"]
        if TAIL_DIP_V.get(corner) is None or LANE_OUTPUT_LOW_V.get(corner) is None:
            raise MismatchError(f"no main tail dip or lane output low is stated for corner {corner}")
        folder = Path(cfg["dir"] or args.folder or ROOT / "build" / "mismatch" / corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cells = parse_subckts(cfg["netlist"] + "\n" + TAP_SLICE.read_text())
        copies, devices = instance_copies(cells)
        cells_path = folder / "cells.sp"
        cells_path.write_text(cfg["netlist"] + "\n" + copies)

        sensitivity_cases = [(f"d{index}", {index: sigma_of(fins)})
                             for index, (_, _, fins, _) in enumerate(devices)]
        seed_cases = [(f"s{seed}", dict(enumerate(seed_shifts(devices, seed))))
                      for seed in range(1, args.seeds + 1)]
        line_shifts, bias_points = {}, 0
        if not args.direct_bias:
            line_shifts, bias_points = run_bias(folder / "bias_lines", cfg["header"], cells_path,
                                                devices, args.every_pair)
        in_slices = {index for index, device in enumerate(devices) if device[0].startswith("slice_")}

        def shifted_here(index, slices_deck):
            if index in line_shifts:
                return False
            if index in in_slices:
                return slices_deck or args.direct_slices
            return not slices_deck

        def deck_cases(group):
            """The devices that a deck shifts itself, the steps that carry the others, and
            the seeds; the slices deck holds no DAC or driver device."""
            slices_deck = not group["states"]
            shifted = [case for case in sensitivity_cases if shifted_here(device_index(case[0]), slices_deck)]
            steps = (line_cases() if line_shifts else []) + ([] if slices_deck else gate_cases(group))
            return [("nominal", {})] + shifted + steps + seed_cases

        phase = args.state_phase
        other = "odd" if phase == "even" else "even"
        suffix = {"even": "", "odd": ODD}
        jobs = [(folder / f"group{index}", group, deck_cases(group))
                for index, group in enumerate(groups(phase))]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(
                lambda job: run_group(job[0], cfg["header"], cells_path, devices, job[2], job[1],
                                      args.every_pair),
                jobs))

        # an idle device keeps the nominal values of its deck
        names = ["nominal"] + [name for name, _ in sensitivity_cases + seed_cases]
        slices_run = runs[0][0]
        if line_shifts:
            slices_run.update(chain_bias(slices_run, line_shifts))
        values = {name: dict(slices_run.get(name, slices_run["nominal"])) for name in names}
        chained_slices = [] if args.direct_slices else [f"d{index}" for index in sorted(in_slices)]
        for (run, _), (_, group, _) in zip(runs[1:], jobs[1:]):
            if line_shifts:
                run.update(chain_bias(run, line_shifts))
            if chained_slices:
                run.update(chain_slices(run, slices_run, group, chained_slices, phase))
            crossed = other_phase(run, slices_run, group, names, phase, other)
            for name in names:
                own = run.get(name, run["nominal"])
                values[name].update({f"{key}{suffix[phase]}": value for key, value in own.items()})
                values[name].update({f"{key}{suffix[other]}": value for key, value in crossed[name].items()})
        operating_points = sum(count for _, count in runs) + bias_points
        skipped = sum(len(cases) for _, _, cases in jobs) - sum(count for _, count in runs)
        values = {name: figures(case) for name, case in values.items()}
        nominal = values["nominal"]
        shifted = {int(name[1:]): values[name] for name, _ in sensitivity_cases}
        seeds = {int(name[1:]): values[name] for name, _ in seed_cases}
        sigma = sensitivity(nominal, shifted)
        spread = three_sigma(nominal, sigma)
        worst, which, _ = worst_seed(nominal, seeds)
        shares = block_shares(nominal, shifted, devices, "i_main_ma")
        dc_low = summary(nominal, {key: 0.0 for key in nominal})["output_low_v"]
        lane_lows = {kind: lane_output_low(LANE_OUTPUT_LOW_V[corner], dc_low, low, cfg["vdd"])
                     for kind, low in (("nominal", dc_low), ("three_sigma", spread["output_low_v"]),
                                       ("seed", worst["output_low_v"]))}
    except (MismatchError, dcc_runs.DccError, spice.SpiceError, KeyError, OSError) as error:
        print(f"mismatch: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    dip = TAIL_DIP_V[corner]
    printed = {"devices": len(devices), "seeds": len(seeds), "tail_dip_v": dip,
               "lane_output_low_stated_v": LANE_OUTPUT_LOW_V[corner],
               "operating_points": operating_points, "idle_pairs_skipped": skipped,
               "bias_devices_chained": len(line_shifts), "slice_devices_chained": len(chained_slices)}
    for key, value in summary(nominal, {key: 0.0 for key in nominal}).items():
        printed[f"nominal_{key}"] = value
    printed["nominal_tail_headroom_v"] = printed["nominal_tail_main_v"] - dip
    printed["nominal_output_low_edges_v"] = lane_lows["nominal"]
    for key, value in spread.items():
        printed[f"three_sigma_{key}"] = value
    printed["three_sigma_tail_headroom_v"] = spread["tail_main_v"] - dip
    printed["three_sigma_output_low_edges_v"] = lane_lows["three_sigma"]
    for block, value in sorted(shares.items()):
        printed[f"three_sigma_main_current_{block}_pct"] = 100.0 * value / nominal["i_main_ma"]
    for key, value in worst.items():
        printed[f"seed_{key}"] = value
    printed["seed_tail_headroom_v"] = worst["tail_main_v"] - dip
    printed["seed_output_low_edges_v"] = lane_lows["seed"]
    for key in worst:
        printed[f"seed_number_{key}"] = which[key]
    for key in ELEMENTARY_PRINTED + [f"step_{post}" for post in POST_CODES[:-1]]:
        printed.setdefault(f"nominal_{key}", nominal[key])
        printed[f"sigma_{key}"] = sigma[key]
    sigmas = [sigma_of(fins) for _, _, fins, _ in devices]
    for seed in sorted(seeds):
        linear = linear_prediction(nominal, shifted, sigmas, seed_shifts(devices, seed))
        for key in ELEMENTARY_PRINTED:
            printed[f"s{seed}_{key}"] = seeds[seed][key]
            printed[f"s{seed}_{key}_linear"] = linear[key]
    for key in ("i_main_ma", "tail_main_v", "output_low_v", "mux_swing_main_p", "pre_swing_main_p"):
        shares = ", ".join(f"{name} {100 * share:.1f} %"
                           for name, share in largest_shares(nominal, shifted, devices, key))
        print(f"mismatch: largest shares of the variance of {key}: {shares}", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    printed["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
