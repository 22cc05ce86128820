#!/usr/bin/env python3
"""Logic bench: arkpeak_logic in Icarus with its loops closed around the model."""

import argparse
import os
import random
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_check as check  # noqa: E402
from benches import logic_run  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DATA_DIR = ROOT / "tests" / "cases"

DEFAULT_TAPS = {"pre": 0, "main": 45, "post": 18}
ZERO_TAPS = {"pre": 0, "main": 63, "post": 0}
OFFSETS_LSB = (0.0, 0.4, -0.4, 3.0, -3.0, 8.0, -8.0)
INPUTS_PCT = (42.0, 50.0, 58.0)
# (input, offset): the first is beyond the range in both phases, the second in chop high only
BEYOND_RANGE = ((50.0, 40.0), (42.0, 16.0))
PHASES_PS = (0, 125, 250, 375)
SWITCHES = 20
SEED = 7
# a mode change must show within three cfg_clk periods of the write, 60 d8 words
SWITCH_LATENCY_BITS = 3 * 20 * 8
TRAIN_RATIO = 0.95
LATE_CYCLES = 300
RANDOM_TIMEOUT = 600
SILENT_TIMEOUT = 300
BRING_UP_WORDS = 40


class BenchError(RuntimeError):
    pass


class CornerModel:
    """The model at one corner: duty-cycle plants and the partner's figure."""

    def __init__(self, corner):
        from model import blocks, dcc, lane_model

        self.corner = corner
        self.path = DATA_DIR / f"blocks_{corner}.json"
        self.data = blocks.load(self.path)
        self._dcc = dcc
        self._fom = lane_model.fom
        self.lane = lane_model.LaneModel(self.data)
        self.trip = tuple(self.data.trip_pct)
        self.lsb = check.lsb_pct(dcc.DutyPlant(self.data.adjuster, self.trip, input_pct=50.0))
        self.eyes = {}
        self._best = None

    def plant(self, input_pct, offset_lsb):
        shift = offset_lsb * self.lsb
        return self._dcc.DutyPlant(self.data.adjuster, (self.trip[0] - shift, self.trip[1] + shift),
                                   input_pct=input_pct)

    def eye(self, codes):
        key = (codes["pre"], codes["main"], codes["post"])
        if key not in self.eyes:
            self.eyes[key] = self.lane.eye(dict(codes))
        return self.eyes[key]

    def partner(self, codes):
        return self._fom(self.eye(codes).height_mv)

    def best(self):
        if self._best is None:
            self._best = self.lane.search()
        return self._best


class Case:
    def __init__(self, name, job, handler=None, judge=None, named_dcc=False):
        self.name = name
        self.job = job
        self.handler = handler or {}
        self.judge = judge
        self.named_dcc = named_dcc
        self.passed = None
        self.detail = ""


# Judges: each returns a detail string on a pass and raises check.CheckError on a miss

def expect(condition, message):
    if not condition:
        raise check.CheckError(message)


def zero_taps(raw):
    return all(value == 0 for value in raw["taps_ports"].values())


def judge_bring_up(raw, results):
    expect(raw["state"] == "READY", f"state {raw['state']}")
    expect(raw["dcc_done"] and raw["train_done"], "dcc_done or train_done missing")
    expect(check.codes_valid(raw["codes"]), f"codes {raw['codes']}")
    bits = check.serial_bits(raw["d8_words"])
    check.check_stream(bits, "prbs7")
    return f"READY, {bits.size} PRBS7 bits from the seed"


def judge_clock_fault(raw, results):
    expect(raw["state"] == "FAULT_CLOCK" and raw["fault"] == "CLOCK", f"state {raw['state']}")
    expect(zero_taps(raw), f"driver codes {raw['taps_ports']}")
    return "FAULT_CLOCK, driver off"


def dcc_judge(plant, lsb):
    expected = check.dcc_expected_state(plant.trip_codes())

    def judge(raw, results):
        if expected == "FAULT_DCC":
            expect(raw["state"] == "FAULT_DCC" and raw["dcc_fail"], f"state {raw['state']}, "
                   f"expected FAULT_DCC (trip codes {plant.trip_codes()[0]:.1f}, "
                   f"{plant.trip_codes()[1]:.1f})")
            expect(zero_taps(raw), f"driver codes {raw['taps_ports']}")
            return f"FAULT_DCC as the model predicts, {len(raw['decisions'])} decisions"
        expect(raw["state"] == "READY" and raw["dcc_done"], f"state {raw['state']}, expected READY")
        code = raw["dcc_code"]
        error = plant.duty_det_pct(code) - 50.0
        raw["duty_error_lsb"] = error / lsb
        expect(abs(error) <= lsb, f"code {code}, duty {50 + error:.3f} %, more than one LSB "
               f"({lsb:.3f} %) from 50 %")
        return (f"code {code}, detector duty {50 + error:.3f} %, mux duty "
                f"{plant.duty_mux_pct(code):.3f} %, {len(raw['decisions'])} decisions")
    return judge


def judge_taps_write(raw, results):
    expect(raw["state"] == "READY", f"state {raw['state']}")
    refused, boundary, accepted = raw["steps"]
    for step in (refused, boundary):
        expect(step["taps_invalid"], f"{step['written']} was not refused")
        expect(step["register"] == DEFAULT_TAPS, f"register {step['register']} after "
               f"{step['written']}")
        expect(step["ports"] == DEFAULT_TAPS, f"driver codes {step['ports']}")
    expect(not accepted["taps_invalid"], "taps_invalid stayed set after a write of 63")
    expect(accepted["register"] == accepted["written"] and accepted["ports"] == accepted["written"],
           f"register {accepted['register']}, driver {accepted['ports']}")
    return "sums of 84 and 64 refused, 63 accepted"


def trace_of(raw):
    return [(entry["index"], entry["codes"], entry["fom"], entry["kept"])
            for entry in raw["train_trace"]]


def training_judge(model):
    def judge(raw, results):
        expect(raw["state"] == "READY" and raw["train_done"], f"state {raw['state']}, "
               f"train_done {raw['train_done']}")
        expect(check.codes_valid(raw["codes"]), f"codes {raw['codes']}")
        misses = check.keep_rule_misses(trace_of(raw))
        expect(not misses, f"proposals {misses} kept against the rule")
        expect(not raw["codes_moved"], "codes moved while the partner measured")
        best_codes, best_eye = model.best()
        eye = model.eye(raw["codes"]).height_mv
        ratio = check.eye_ratio(eye, best_eye.height_mv)
        raw["eye_mv"] = eye
        codes = raw["codes"]
        expect(ratio >= TRAIN_RATIO, f"pre {codes['pre']} main {codes['main']} post "
               f"{codes['post']}, eye {eye:.1f} mV is {ratio:.3f} of the best "
               f"{best_eye.height_mv:.1f} mV at pre {best_codes['pre']} post {best_codes['post']}")
        return (f"pre {codes['pre']} main {codes['main']} post {codes['post']}, eye {eye:.1f} mV, "
                f"{ratio:.3f} of the best {best_eye.height_mv:.1f} mV at pre {best_codes['pre']} "
                f"post {best_codes['post']}, {len(raw['train_trace'])} proposals"
                + (", train_fail (below train_floor)" if raw["train_fail"] else ""))
    return judge


def partner_judge(reference):
    def judge(raw, results):
        expect(raw["state"] == "READY" and raw["train_done"], f"state {raw['state']}")
        expect(not raw["codes_moved"], "codes moved while the partner measured")
        misses = check.keep_rule_misses(trace_of(raw))
        expect(not misses, f"proposals {misses} kept against the rule")
        ours = [(codes, figure) for _, codes, figure, _ in trace_of(raw)]
        theirs = [(codes, figure) for _, codes, figure, _ in trace_of(results[reference])]
        expect(ours == theirs, "the proposals and figures differ from the prompt partner's")
        expect(raw["codes"] == results[reference]["codes"], f"codes {raw['codes']}")
        latencies = [entry.get("latency_cycles", 0) for entry in raw["train_trace"]]
        return (f"same {len(ours)} proposals and codes as the prompt partner, latency "
                f"{min(latencies)} to {max(latencies)} cycles")
    return judge


def judge_silent(raw, results):
    expect(raw["state"] == "FAULT_TRAIN" and raw["fault"] == "TRAIN", f"state {raw['state']}")
    expect(zero_taps(raw), f"driver codes {raw['taps_ports']}")
    return "FAULT_TRAIN, driver off"


def switch_judge(first, second, word):
    def judge(raw, results):
        expect(raw["state"] == "READY", f"state {raw['state']}")
        bits = check.serial_bits(raw["d8"])
        lock, latency = check.find_switch(bits, first, second, 8 * raw["switch_index"],
                                          SWITCH_LATENCY_BITS, word)
        return f"{first} to {second}, relocked at bit {lock}, {latency} bits after the write"
    return judge


def stream_judge(select, word=None):
    def judge(raw, results):
        expect(raw["state"] == "READY", f"state {raw['state']}")
        bits = check.serial_bits(raw["d8"])
        check.check_stream(bits, select, word)
        return f"{bits.size} bits equal the {select} reference"
    return judge


def judge_counter(raw, results):
    expect(raw["state"] == "READY", f"state {raw['state']}")
    first = check.counting_words(check.serial_bits(raw["d8"]))
    return f"consecutive core words from {first:#010x}, bit 0 first"


def judge_reset(raw, results):
    expect(raw["unknown_outputs"] == 0, f"{raw['unknown_outputs']} of {raw['output_bits']} "
           f"output bits unknown after reset")
    expect(raw["state"] == "READY", f"state {raw['state']} after the reset test's bring-up")
    return f"no unknown output bit of {raw['output_bits']} after reset"


# Cases

def build_cases(models):
    cases = [Case("reset_unknown_outputs", {"kind": "reset"}, judge=judge_reset)]
    typical = models["tt"]
    nominal = {"plant": typical.plant(50.0, 0.0), "partner": typical.partner}

    for offset in PHASES_PS:
        job = logic_run.bring_up_job(None, words=BRING_UP_WORDS, clk2g_offset_ps=offset)
        cases.append(Case(f"bring_up_phase_{offset}ps", job, nominal, judge_bring_up))
    for level in ("low", "high"):
        job = logic_run.bring_up_job(None, words=0, clk2g=level)
        cases.append(Case(f"clk2g_held_{level}", job, nominal, judge_clock_fault))

    for corner, model in models.items():
        points = [(input_pct, offset) for input_pct in INPUTS_PCT for offset in OFFSETS_LSB]
        for input_pct, offset in points + list(BEYOND_RANGE):
            plant = model.plant(input_pct, offset)
            job = logic_run.bring_up_job(None, train=False, words=0)
            cases.append(Case(f"dcc_{corner}_in{input_pct:g}_off{offset:+g}", job,
                              {"plant": plant}, dcc_judge(plant, model.lsb),
                              named_dcc=(input_pct, offset) in points))

    cases.append(Case("taps_write_84", {"kind": "taps_write", "writes": [
        {"pre": 15, "main": 63, "post": 6}, {"pre": 1, "main": 45, "post": 18},
        {"pre": 1, "main": 44, "post": 18}]}, judge=judge_taps_write))

    for corner, model in models.items():
        handler = {"plant": model.plant(50.0, 0.0), "partner": model.partner}
        for start, taps in (("defaults", None), ("zero", ZERO_TAPS)):
            job = logic_run.bring_up_job(None, taps=taps, words=0)
            cases.append(Case(f"train_{corner}_from_{start}", job, handler, training_judge(model)))

    reference = "train_tt_from_defaults"
    job = logic_run.bring_up_job(None, words=0, partner="garbage", seed=11,
                                 partner_latency_cycles=(1, RANDOM_TIMEOUT - 8),
                                 train_timeout=RANDOM_TIMEOUT)
    cases.append(Case("partner_random_latency", job, nominal, partner_judge(reference)))
    job = logic_run.bring_up_job(None, words=0, partner_latency_cycles=(LATE_CYCLES, LATE_CYCLES))
    cases.append(Case("partner_late", job, nominal, partner_judge(reference)))
    job = logic_run.bring_up_job(None, words=0, partner="silent", train_timeout=SILENT_TIMEOUT)
    cases.append(Case("partner_silent", job, nominal, judge_silent))

    rng = random.Random(SEED)
    pairs = [(a, b) for a in ("prbs7", "prbs31", "core") for b in ("prbs7", "prbs31", "core")
             if a != b]
    for index in range(SWITCHES):
        first, second = pairs[index % len(pairs)]
        word = rng.getrandbits(32)
        job = {"kind": "pattern", "first": first, "second": second, "word": word,
               "before_words": rng.randrange(24, 97), "after_words": 160,
               "clk2g_offset_ps": rng.randrange(500), "divider_delay": rng.randrange(4),
               "switch_delay": rng.randrange(8)}
        cases.append(Case(f"switch_{index:02d}_{first}_{second}", job,
                          judge=switch_judge(first, second, word)))

    cases.append(Case("serial_prbs7", {"kind": "pattern", "first": "prbs7", "before_words": 64},
                      judge=stream_judge("prbs7")))
    cases.append(Case("serial_prbs31", {"kind": "pattern", "first": "prbs31",
                                        "before_words": 160}, judge=stream_judge("prbs31")))
    for word in (0x00000001, 0x80000000):
        cases.append(Case(f"core_word_{word:08x}", {"kind": "pattern", "first": "core",
                                                    "word": word, "before_words": 16},
                          judge=stream_judge("core", word)))
    cases.append(Case("core_word_counter", {"kind": "pattern", "first": "core",
                                            "counter_start": 0xFFFFFFF0, "before_words": 32},
                      judge=judge_counter))
    return cases


def run(folder, models):
    cases = build_cases(models)
    jobs, handlers = [], {}
    for index, case in enumerate(cases):
        case.job = dict(case.job, id=index)
        jobs.append(case.job)
        handlers[index] = case.handler
    raws = logic_run.run_jobs(jobs, folder, handlers)

    results = {case.name: raw for case, raw in zip(cases, raws)}
    for case, raw in zip(cases, raws):
        try:
            if "error" in raw:
                raise check.CheckError(f"job error: {raw['error']}")
            case.detail = case.judge(raw, results)
            case.passed = True
        except (check.CheckError, KeyError, TypeError, ValueError) as error:
            case.passed = False
            case.detail = str(error)
    return cases, results


def training_plot(results, model, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for start, marker in (("defaults", "o"), ("zero", "s")):
        raw = results[f"train_ss_from_{start}"]
        trace = trace_of(raw)
        index = [entry[0] for entry in trace]
        eye = [model.eye(entry[1]).height_mv for entry in trace]
        best = np.maximum.accumulate([value if entry[3] else -np.inf
                                      for value, entry in zip(eye, trace)])
        label = "from pre 0, main 45, post 18" if start == "defaults" else "from pre 0, post 0"
        line = axes.plot(index, eye, marker, markersize=3, label=f"proposal, {label}")
        axes.step(index, best, where="post", color=line[0].get_color(), linewidth=1)
    best_codes, best_eye = model.best()
    axes.axhline(best_eye.height_mv, color="k", linestyle=":", linewidth=1,
                 label=f"exhaustive best, {best_eye.height_mv:.1f} mV")
    axes.set_xlabel("proposal")
    axes.set_ylabel("far-end eye height (mV)")
    axes.set_title("Tap training at ss: logic bench, tests/cases/blocks_ss.json (model)",
                   fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def dcc_plot(results, models, path, corner="ss", input_pct=42, offsets=(8, -8)):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = models[corner]
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for offset in offsets:
        raw = results[f"dcc_{corner}_in{input_pct:g}_off{offset:+g}"]
        steps = raw["decisions"]
        if not steps:
            raise BenchError(f"the {corner} case at {input_pct} % and {offset:+g} LSB made no decision")
        plant = model.plant(input_pct, offset)
        duty = [plant.duty_mux_pct(code) for code, _, _ in steps]
        line = axes.plot(range(len(duty)), duty, drawstyle="steps-post", linewidth=1,
                         label=f"offset {offset:+g} LSB, code {raw['dcc_code']} loaded")
        for chop, marker in ((0, "v"), (1, "^")):
            index = [n for n, step in enumerate(steps) if step[1] == chop]
            axes.plot(index, [duty[n] for n in index], marker, markersize=3,
                      color=line[0].get_color(), linestyle="none")
        axes.plot([len(duty)], [plant.duty_mux_pct(raw["dcc_code"])], "*", markersize=8,
                  color=line[0].get_color())
    axes.axhspan(48, 52, color="0.9", zorder=0, label="48 to 52 %")
    axes.axhline(50, color="k", linestyle=":", linewidth=1)
    axes.set_xlabel("detector decision (down: chop low, up: chop high, star: loaded)")
    axes.set_ylabel("clk8 duty at the mux clock (%)")
    axes.set_title(f"Duty-cycle loop at {corner}, {input_pct} % input: logic bench, "
                   f"tests/cases/blocks_{corner}.json (model)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--plot", type=Path, default=None,
                        help="also plot the ss training traces to this PNG")
    parser.add_argument("--plot-dcc", type=Path, default=None,
                        help="also plot the duty-cycle loop at ss, 42 %% input, to this PNG")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        models = {corner: CornerModel(corner) for corner in CORNERS}
    except Exception as error:  # noqa: BLE001, any model or data failure stops the bench
        print(f"logic: the model cannot be built: {type(error).__name__}: {error}",
              file=sys.stderr)
        return 2
    try:
        cases, results = run(folder, models)
    except logic_run.LogicRunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2

    for case in cases:
        print(f"{'pass' if case.passed else 'FAIL'}  {case.name}  {case.detail}")
    errors = [(case.name, results[case.name]["duty_error_lsb"]) for case in cases
              if "duty_error_lsb" in results[case.name]]
    failures = sum(not case.passed for case in cases)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    reset = results["reset_unknown_outputs"]
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    # the duty-cycle cases at the offsets and inputs that the design review names
    print(f"dcc_named_failures = {sum(not case.passed for case in cases if case.named_dcc)}")
    print(f"dcc_named_cases = {sum(case.named_dcc for case in cases)}")
    if "unknown_outputs" in reset:
        print(f"unknown_outputs = {reset['unknown_outputs']}")
    if errors:
        name, worst = check.worst_error(errors)
        print(f"dcc_worst_error_lsb = {worst:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    if args.plot:
        training_plot(results, models["ss"], args.plot)
    if args.plot_dcc:
        try:
            dcc_plot(results, models, args.plot_dcc)
        except (BenchError, KeyError) as error:
            print(f"logic: no duty-cycle plot: {error}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
