"""cocotb jobs on logic_tb_top, with the plant and the partner answered by the runner."""

import json
import os
import random

import cocotb
from cocotb.triggers import ClockCycles, Edge, FallingEdge, RisingEdge, Timer

ADDRESS = {"CTRL": 0, "TAPS": 1, "DCC": 2, "TIMEOUT": 3, "TRAIN": 4, "STATUS": 5, "CODES": 6,
           "BEST": 7}
STATES = {0: "RESET", 1: "BIAS", 2: "CLOCK", 3: "DCC", 4: "TAPS", 5: "TRAIN", 6: "READY",
          8: "FAULT_CLOCK", 9: "FAULT_DCC", 10: "FAULT_TRAIN"}
FAULTS = {0: None, 1: "CLOCK", 2: "DCC", 3: "TRAIN"}
SELECT = {"prbs7": 0, "prbs31": 1, "core": 2}
CLK2G_MODES = {"run": 0, "low": 1, "high": 2}

# register defaults, written again by every job that changes them
BIAS_SETTLE = 32
DCC_SETTLE = 12
DCC_MAX_STEPS = 64
TRAIN_MAX_STEPS = 255
TRAIN_FLOOR = 158
TRAIN_TIMEOUT = 65535

POLL_CYCLES = 16
CFG_PERIOD_NS = 10
# clk2g cycles the recorder waits for a stopped clock before it gives up
STOPPED_LIMIT = 4000


class ModelLink:
    """Line-by-line JSON requests to the runner, which holds the plant and the partner."""

    def __init__(self):
        self.requests = open(os.environ["ARKPEAK_LOGIC_REQUESTS"], "w", buffering=1)
        self.replies = open(os.environ["ARKPEAK_LOGIC_REPLIES"], "r")

    def ask(self, **request):
        self.requests.write(json.dumps(request) + "\n")
        line = self.replies.readline()
        if not line:
            raise RuntimeError("the runner closed the model link")
        reply = json.loads(line)
        if "error" in reply:
            raise RuntimeError(f"model: {reply['error']}")
        return reply["value"]


class Bus:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, name, data, on_edge=None):
        dut = self.dut
        await FallingEdge(dut.cfg_clk)
        dut.cfg_valid.value = 1
        dut.cfg_write.value = 1
        dut.cfg_addr.value = ADDRESS[name]
        dut.cfg_wdata.value = data & 0xFFFFFFFF
        await RisingEdge(dut.cfg_clk)
        if on_edge is not None:
            on_edge()
        await FallingEdge(dut.cfg_clk)
        dut.cfg_valid.value = 0
        dut.cfg_write.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.cfg_clk)
        dut.cfg_valid.value = 1
        dut.cfg_write.value = 0
        dut.cfg_addr.value = ADDRESS[name]
        await FallingEdge(dut.cfg_clk)
        dut.cfg_valid.value = 0
        return int(dut.cfg_rdata.value)


def ctrl_word(start=0, tx_enable=1, select="prbs7", manual=0, train=0):
    return start | tx_enable << 1 | SELECT[select] << 2 | manual << 4 | train << 5


def taps_word(codes):
    return codes["pre"] | codes["main"] << 8 | codes["post"] << 16


def split_taps(value):
    return {"pre": value & 0xF, "main": (value >> 8) & 0x3F, "post": (value >> 16) & 0x1F}


def port_taps(dut):
    return {"pre": int(dut.tap_pre.value), "main": int(dut.tap_main.value),
            "post": int(dut.tap_post.value)}


def best_taps(dut):
    train = dut.u_logic.u_train
    return ({"pre": int(train.best_pre_q.value), "main": int(train.best_main_q.value),
             "post": int(train.best_post_q.value)}, int(train.best_fom_q.value))


def decode_status(status):
    return {
        "state": STATES.get(status & 0xF, f"UNKNOWN_{status & 0xF}"),
        "ready": bool(status >> 4 & 1),
        "fault": FAULTS[status >> 5 & 3],
        "dcc_done": bool(status >> 8 & 1),
        "dcc_fail": bool(status >> 9 & 1),
        "taps_invalid": bool(status >> 10 & 1),
        "train_done": bool(status >> 11 & 1),
        "train_fail": bool(status >> 12 & 1),
    }


# Job steps

async def reset(dut, job):
    dut.clk2g_mode.value = CLK2G_MODES[job.get("clk2g", "run")]
    dut.clk2g_offset_ps.value = int(job.get("clk2g_offset_ps", 0))
    dut.divider_delay.value = int(job.get("divider_delay", 0))
    dut.realign.value = 1 - int(dut.realign.value)
    dut.rst_ni.value = 0
    dut.cfg_valid.value = 0
    dut.cfg_write.value = 0
    dut.dcc_out.value = 0
    dut.train_ack.value = 0
    dut.fom.value = 0
    dut.word.value = int(job.get("word", 0))
    await ClockCycles(dut.cfg_clk, 4)
    await FallingEdge(dut.cfg_clk)
    dut.rst_ni.value = 1


async def configure(bus, job):
    if job.get("taps") is not None:
        await bus.write("TAPS", taps_word(job["taps"]))
    settle = job.get("settle")
    dcc_code = job.get("dcc_code")
    if settle is not None or dcc_code is not None:
        await bus.write("DCC", (32 if dcc_code is None else dcc_code)
                        | (DCC_SETTLE if settle is None else settle) << 8)
    if job.get("max_steps") is not None:
        await bus.write("TIMEOUT", BIAS_SETTLE | job["max_steps"] << 8)
    train_fields = (job.get("train_max_steps"), job.get("train_floor"), job.get("train_timeout"))
    if any(value is not None for value in train_fields):
        steps, floor, timeout = (default if value is None else value for value, default in
                                 zip(train_fields, (TRAIN_MAX_STEPS, TRAIN_FLOOR, TRAIN_TIMEOUT)))
        await bus.write("TRAIN", steps | floor << 8 | timeout << 16)


async def detector(dut, link, job_id, decisions):
    """dcc_det stand-in: resolves 1 ns after the strobe rises and resets 1 ns after it falls,
    so a loop that samples outside the strobe reads 0."""
    while True:
        await RisingEdge(dut.dcc_strobe)
        code = int(dut.dcc_code.value)
        chop = int(dut.dcc_chop.value)
        value = link.ask(job=job_id, kind="decision", code=code, chop=chop)
        decisions.append([code, chop, value])
        await Timer(1, unit="ns")
        dut.dcc_out.value = value
        await FallingEdge(dut.dcc_strobe)
        await Timer(1, unit="ns")
        dut.dcc_out.value = 0


async def partner(dut, link, job, trace, flags):
    """Link partner: puts its figure on fom, then toggles train_ack. Until then fom holds the
    last figure, or takes random values when the job asks for garbage."""
    rng = random.Random(job.get("seed", 1))
    low, high = job.get("latency", [4, 16])
    behaviour = job.get("partner", "normal")
    request = int(dut.train_req.value)
    while True:
        await Edge(dut.train_req)
        if int(dut.train_req.value) == request:
            continue
        request = int(dut.train_req.value)
        codes = port_taps(dut)
        close_entry(dut, trace)
        trace.append({"index": len(trace), "codes": codes, "fom": None, "kept": None})
        if behaviour == "silent":
            continue

        cycles = rng.randint(low, high)
        if behaviour == "garbage":
            for _ in range(cycles):
                dut.fom.value = rng.randrange(256)
                await Timer(CFG_PERIOD_NS * 1000 - rng.randrange(3000), unit="ps")
        else:
            await Timer(cycles * CFG_PERIOD_NS * 1000 + rng.randrange(0, 10000), unit="ps")

        if port_taps(dut) != codes:
            flags["codes_moved"] = True
        figure = link.ask(job=job["id"], kind="fom", codes=codes)
        dut.fom.value = figure
        trace[-1]["fom"] = figure
        trace[-1]["latency_cycles"] = cycles
        await Timer(1, unit="ns")
        dut.train_ack.value = 1 - int(dut.train_ack.value)


def close_entry(dut, trace):
    if trace and trace[-1]["kept"] is None and trace[-1]["fom"] is not None:
        codes, figure = best_taps(dut)
        trace[-1]["kept"] = codes == trace[-1]["codes"] and figure == trace[-1]["fom"]


async def wait_settled(dut, bus, max_cycles):
    waited = 0
    while waited < max_cycles:
        await ClockCycles(dut.cfg_clk, POLL_CYCLES)
        waited += POLL_CYCLES
        status = decode_status(await bus.read("STATUS"))
        if status["state"] == "READY" or status["state"].startswith("FAULT"):
            return status, waited, True
    return decode_status(await bus.read("STATUS")), waited, False


async def record_seeded(dut, count, words=None):
    """d8 words from the first word loaded after a pattern change, one a clk2g cycle."""
    serial = dut.u_logic.u_serial
    words = [] if words is None else words
    started, stopped = False, 0
    while len(words) < count:
        await FallingEdge(dut.clk2g_free)
        if int(dut.clk2g_enable.value) != 1 or int(dut.clk2g_mode.value) != 0:
            stopped += 1
            if stopped > STOPPED_LIMIT:
                raise RuntimeError("clk2g stopped while d8 was recorded")
            continue
        if started:
            words.append(int(dut.d8.value))
        elif int(serial.phase_q.value) == 3 and int(serial.fresh_q.value) == 1:
            started = True
    return words


async def select_pattern(bus, dut, select, job):
    await bus.write("CTRL", ctrl_word(select=select, manual=int(job.get("dcc_manual", False)),
                                      train=int(job.get("train", False))))


def max_cycles_for(job):
    settle = job.get("settle") or DCC_SETTLE
    steps = job.get("max_steps") or DCC_MAX_STEPS
    cycles = 2000 + 2 * (settle + 8) * (steps + 1)
    if job.get("train"):
        timeout = job.get("train_timeout") or TRAIN_TIMEOUT
        proposals = job.get("train_max_steps") or TRAIN_MAX_STEPS
        cycles += (proposals + 2) * (timeout + 16)
    return job.get("max_cycles") or cycles


# Jobs

async def job_bring_up(dut, bus, link, job):
    await reset(dut, job)
    await configure(bus, job)
    manual = int(job.get("dcc_manual", False))
    train = int(job.get("train", False))
    decisions, trace, flags = [], [], {"codes_moved": False}
    tasks = []
    if job.get("plant", False):
        tasks.append(cocotb.start_soon(detector(dut, link, job["id"], decisions)))
    if train:
        tasks.append(cocotb.start_soon(partner(dut, link, job, trace, flags)))
    await bus.write("CTRL", ctrl_word(start=1, manual=manual, train=train))

    status, cycles, finished = await wait_settled(dut, bus, max_cycles_for(job))
    close_entry(dut, trace)
    for task in tasks:
        task.cancel()

    result = dict(status)
    result["finished"] = finished
    result["cycles"] = cycles
    result["codes"] = split_taps(await bus.read("CODES"))
    result["dcc_register"] = await bus.read("DCC") & 0x3F
    result["dcc_code"] = int(dut.dcc_code.value)
    result["taps_ports"] = port_taps(dut)
    best_codes, best_figure = best_taps(dut)
    result["best"] = best_codes
    result["best_fom"] = best_figure
    result["bias_en"] = int(dut.bias_en.value)
    result["div_rst"] = int(dut.div_rst.value)
    result["decisions"] = decisions
    result["train_trace"] = trace
    result["codes_moved"] = flags["codes_moved"]
    result["d8_words"] = []

    words = int(job.get("words", 0))
    if words and status["state"] == "READY":
        # a detour through the core word gives a fresh PRBS7 seed to record from
        dut.word.value = 0
        await select_pattern(bus, dut, "core", job)
        await ClockCycles(dut.cfg_clk, 8)
        recording = cocotb.start_soon(record_seeded(dut, words))
        await select_pattern(bus, dut, "prbs7", job)
        result["d8_words"] = await recording
    return result


async def job_pattern(dut, bus, link, job):
    """READY with the loop skipped, then one pattern, or two with a switch between them,
    recorded from the first seed on."""
    await reset(dut, job)
    await configure(bus, job)
    await bus.write("CTRL", ctrl_word(start=1, manual=1))
    status, _, _ = await wait_settled(dut, bus, 4000)
    result = {"state": status["state"]}
    if status["state"] != "READY":
        return result

    counter = None
    if job.get("counter_start") is not None:
        counter = cocotb.start_soon(core_counter(dut, job["counter_start"]))

    first, second = job["first"], job.get("second")
    before = int(job["before_words"])
    total = before + (int(job["after_words"]) if second else 0)
    if first == "prbs7":
        await bus.write("CTRL", ctrl_word(select="core", manual=1))
        await ClockCycles(dut.cfg_clk, 8)

    record, marks = [], {}

    def mark_switch():
        marks["switch"] = len(record)

    task = cocotb.start_soon(record_seeded(dut, total, record))
    await bus.write("CTRL", ctrl_word(select=first, manual=1))
    if second:
        await ClockCycles(dut.cfg_clk, int(job.get("switch_delay", 0)))
        while len(record) < before:
            await ClockCycles(dut.cfg_clk, 1)
        await bus.write("CTRL", ctrl_word(select=second, manual=1), on_edge=mark_switch)
    await task
    if counter is not None:
        counter.cancel()
    result.update({"d8": record, "switch_index": marks.get("switch"), "first": first,
                   "second": second})
    return result


async def core_counter(dut, start):
    """Core stand-in: launches word, word + 1, ... on word_clk rising, 100 ps after the edge."""
    value = start
    while True:
        await RisingEdge(dut.word_clk)
        await Timer(100, unit="ps")
        dut.word.value = value & 0xFFFFFFFF
        value += 1


async def job_taps_write(dut, bus, link, job):
    await reset(dut, job)
    await bus.write("CTRL", ctrl_word(start=1, manual=1))
    status, _, _ = await wait_settled(dut, bus, 4000)
    result = {"state": status["state"], "steps": []}
    for codes in job["writes"]:
        await bus.write("TAPS", taps_word(codes))
        await ClockCycles(dut.cfg_clk, 4)
        result["steps"].append({
            "written": codes,
            "register": split_taps(await bus.read("TAPS")),
            "taps_invalid": decode_status(await bus.read("STATUS"))["taps_invalid"],
            "ports": port_taps(dut),
        })
    return result


async def job_reset(dut, bus, link, job):
    """Outputs unknown after a reset with clk2g stopped, through a bring-up to READY."""
    dut.check_enable.value = 0
    dut.clk2g_mode.value = CLK2G_MODES["low"]
    dut.rst_ni.value = 0
    dut.cfg_valid.value = 0
    dut.cfg_write.value = 0
    dut.cfg_addr.value = 0
    dut.cfg_wdata.value = 0
    dut.dcc_out.value = 0
    dut.train_ack.value = 0
    dut.fom.value = 0
    dut.word.value = 0
    await ClockCycles(dut.cfg_clk, 8)
    dut.check_clear.value = 1
    await Timer(1, unit="ns")
    dut.check_clear.value = 0
    await FallingEdge(dut.cfg_clk)
    dut.rst_ni.value = 1
    dut.check_enable.value = 1
    await ClockCycles(dut.cfg_clk, 20)

    dut.clk2g_mode.value = CLK2G_MODES["run"]
    await bus.write("CTRL", ctrl_word(start=1, manual=1))
    status, _, _ = await wait_settled(dut, bus, 4000)
    for name in ADDRESS:
        await bus.read(name)
    await ClockCycles(dut.cfg_clk, 10)
    dut.check_enable.value = 0

    seen = dut.unknown_seen.value
    flags = [bit == "1" for bit in str(seen)]
    return {"state": status["state"], "unknown_outputs": sum(flags),
            "output_bits": len(flags), "unknown_flags": str(seen)}


JOBS = {
    "bring_up": job_bring_up,
    "pattern": job_pattern,
    "taps_write": job_taps_write,
    "reset": job_reset,
}


@cocotb.test()
async def run_jobs(dut):
    with open(os.environ["ARKPEAK_LOGIC_JOBS"]) as stream:
        jobs = json.load(stream)
    results_path = os.environ["ARKPEAK_LOGIC_RESULTS"]
    link = ModelLink()
    bus = Bus(dut)
    results = []
    for job in jobs:
        try:
            result = await JOBS[job["kind"]](dut, bus, link, job)
        except Exception as error:  # recorded against the job; the runner raises on it
            result = {"error": f"{type(error).__name__}: {error}"}
        result["id"] = job["id"]
        result["kind"] = job["kind"]
        results.append(result)
        with open(results_path, "w") as stream:
            json.dump(results, stream)
