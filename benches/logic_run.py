"""Runs arkpeak_logic in Icarus under cocotb, with the model in the loop."""

import json
import os
import select
import sys
import threading
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB_DIR = ROOT / "benches" / "logic_tb"
TOPLEVEL = "logic_tb_top"
TEST_MODULE = "logic_cocotb"

# how often the model link looks whether the simulator has ended; it limits nothing
LINK_POLL_S = 0.2


class LogicRunError(RuntimeError):
    pass


def rtl_sources():
    """RTL files in compile order, the package first."""
    package = ROOT / "rtl" / "arkpeak_pkg.sv"
    if not package.is_file():
        raise LogicRunError(f"{package} is missing")
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package] + others


@dataclass
class BringUp:
    state: str
    fault: object
    dcc_code: int
    dcc_done: bool
    dcc_fail: bool
    codes: dict
    train_done: bool
    train_fail: bool
    train_trace: list
    d8_words: list
    finished: bool = True
    taps_ports: dict = field(default_factory=dict)
    dcc_register: int = 32
    decisions: list = field(default_factory=list)
    best_fom: int = 0
    codes_moved: bool = False
    bias_en: int = 0
    div_rst: int = 1
    cycles: int = 0


def _bring_up_result(raw):
    try:
        trace = [(entry["index"], dict(entry["codes"]), entry["fom"], entry["kept"])
                 for entry in raw["train_trace"]]
        return BringUp(
            state=raw["state"], fault=raw["fault"], dcc_code=int(raw["dcc_code"]),
            dcc_done=bool(raw["dcc_done"]), dcc_fail=bool(raw["dcc_fail"]),
            codes=dict(raw["codes"]), train_done=bool(raw["train_done"]),
            train_fail=bool(raw["train_fail"]), train_trace=trace,
            d8_words=[int(word) for word in raw["d8_words"]], finished=bool(raw["finished"]),
            taps_ports=dict(raw["taps_ports"]), dcc_register=int(raw["dcc_register"]),
            decisions=[tuple(step) for step in raw["decisions"]], best_fom=int(raw["best_fom"]),
            codes_moved=bool(raw["codes_moved"]), bias_en=int(raw["bias_en"]),
            div_rst=int(raw["div_rst"]), cycles=int(raw["cycles"]))
    except (KeyError, TypeError, ValueError) as error:
        raise LogicRunError(f"bring-up result is incomplete: {error!r}") from error


# Model link

class _ModelServer:
    """Answers the simulator's requests through two FIFOs in the run folder."""

    def __init__(self, folder, handlers):
        self.handlers = handlers
        self.requests = folder / "model_requests"
        self.replies = folder / "model_replies"
        for path in (self.requests, self.replies):
            if path.exists():
                path.unlink()
            os.mkfifo(path)
        # A writer held open here keeps the request FIFO from reading as closed between requests.
        self.read_fd = os.open(self.requests, os.O_RDONLY | os.O_NONBLOCK)
        self.keep_fd = os.open(self.requests, os.O_WRONLY)
        self.reply_fd = os.open(self.replies, os.O_RDWR)
        self.error = None

    def close(self):
        for fd in (self.read_fd, self.keep_fd, self.reply_fd):
            os.close(fd)
        for path in (self.requests, self.replies):
            if path.exists():
                path.unlink()

    def _answer(self, line):
        try:
            request = json.loads(line)
            job = self.handlers.get(request.get("job"))
            if job is None:
                raise LogicRunError(f"request for unknown job {request.get('job')!r}")
            if request["kind"] == "decision":
                plant = job.get("plant")
                if plant is None:
                    raise LogicRunError("the job has no plant")
                value = plant.decision(int(request["code"]), int(request["chop"]))
                if value not in (0, 1) or isinstance(value, float):
                    raise LogicRunError(f"plant.decision returned {value!r}, not 0 or 1")
                value = int(value)
            elif request["kind"] == "fom":
                partner = job.get("partner")
                if partner is None:
                    raise LogicRunError("the job has no partner")
                value = partner(dict(request["codes"]))
                if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 255:
                    raise LogicRunError(f"partner returned {value!r}, not an integer 0..255")
            else:
                raise LogicRunError(f"unknown request {request['kind']!r}")
            reply = {"value": value}
        except Exception as error:  # handed to the simulator, and raised after the run
            if self.error is None:
                self.error = error
            reply = {"error": f"{type(error).__name__}: {error}"}
        os.write(self.reply_fd, (json.dumps(reply) + "\n").encode())

    def serve(self, simulation):
        pending = b""
        while True:
            ready, _, _ = select.select([self.read_fd], [], [], LINK_POLL_S)
            if ready:
                chunk = os.read(self.read_fd, 65536)
                pending += chunk
                while b"\n" in pending:
                    line, pending = pending.split(b"\n", 1)
                    self._answer(line.decode())
            elif not simulation.is_alive():
                return


# Simulation

def build(folder):
    """Compile the RTL and the wrapper in folder/sim_build."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() + [TB_DIR / f"{TOPLEVEL}.sv"]
    for source in sources:
        if not source.is_file():
            raise LogicRunError(f"{source} is missing")
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=[str(source) for source in sources], hdl_toplevel=TOPLEVEL,
                     build_dir=str(folder / "sim_build"), timescale=("1ps", "1ps"),
                     always=True, log_file=str(log))
    except (Exception, SystemExit) as error:
        raise LogicRunError(f"Icarus build failed ({error}); see {log}") from error
    if not (folder / "sim_build" / "sim.vvp").is_file():
        raise LogicRunError(f"Icarus wrote no sim.vvp; see {log}")
    return runner


def run_jobs(jobs, folder, handlers=None, runner=None):
    """Run jobs (dicts with an "id" and a "kind") in one simulation.

    handlers maps a job id to {"plant": ..., "partner": ...}. Returns the raw result dicts in
    job order; a job that failed inside the simulator has an "error" entry.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not jobs:
        raise LogicRunError("no jobs to run")
    ids = [job["id"] for job in jobs]
    if len(set(ids)) != len(ids):
        raise LogicRunError("job ids must be unique")
    if runner is None:
        runner = build(folder)

    jobs_path = folder / "jobs.json"
    results_path = folder / "results.json"
    log = folder / "sim.log"
    xml = folder / "results.xml"
    jobs_path.write_text(json.dumps(jobs))
    for path in (results_path, xml):
        if path.exists():
            path.unlink()

    server = _ModelServer(folder, handlers or {})
    environment = {
        "ARKPEAK_LOGIC_JOBS": str(jobs_path),
        "ARKPEAK_LOGIC_RESULTS": str(results_path),
        "ARKPEAK_LOGIC_REQUESTS": str(server.requests),
        "ARKPEAK_LOGIC_REPLIES": str(server.replies),
        "PYTHONDONTWRITEBYTECODE": "1",
    }
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(TB_DIR)):
        if path not in sys.path:
            sys.path.append(path)
    outcome = {}

    def simulate():
        try:
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL,
                        build_dir=str(folder / "sim_build"), test_dir=str(folder),
                        results_xml=str(xml), extra_env=environment, log_file=str(log),
                        seed=1)
        except BaseException as error:  # noqa: B036, the simulator may exit the thread
            outcome["error"] = error

    simulation = threading.Thread(target=simulate, daemon=True)
    try:
        simulation.start()
        server.serve(simulation)
        simulation.join()
    finally:
        server.close()

    if server.error is not None:
        raise LogicRunError(f"model link: {server.error}") from server.error
    if "error" in outcome:
        raise LogicRunError(f"simulation failed ({outcome['error']!r}); see {log}")
    _check_xml(xml, log)
    if not results_path.is_file():
        raise LogicRunError(f"the simulation wrote no results; see {log}")
    try:
        results = json.loads(results_path.read_text())
    except json.JSONDecodeError as error:
        raise LogicRunError(f"results.json is not JSON: {error}") from error
    if [result.get("id") for result in results] != ids:
        raise LogicRunError(f"results for {len(results)} of {len(jobs)} jobs; see {log}")
    return results


def _check_xml(xml, log):
    if not xml.is_file():
        raise LogicRunError(f"cocotb wrote no results.xml; see {log}")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as error:
        raise LogicRunError(f"results.xml does not parse: {error}") from error
    cases = list(tree.iter("testcase"))
    if not cases:
        raise LogicRunError(f"cocotb ran no test; see {log}")
    for case in cases:
        if case.find("failure") is not None or case.find("error") is not None:
            raise LogicRunError(f"cocotb test {case.get('name')} failed; see {log}")


def _one(job, folder, handlers):
    result = run_jobs([job], folder, handlers)[0]
    if "error" in result:
        raise LogicRunError(f"{job['kind']} job: {result['error']}")
    return result


# Runner API

def bring_up_job(job_id, train=True, taps=None, words=40, partner_latency_cycles=(4, 16),
                 seed=1, plant=True, **options):
    """Job description for run_jobs; options are the keys that logic_cocotb reads."""
    low, high = partner_latency_cycles
    if not 0 <= low <= high:
        raise LogicRunError(f"partner latency {partner_latency_cycles!r} is not a range")
    if taps is not None:
        taps = {name: int(taps[name]) for name in ("pre", "main", "post")}
    job = {"id": job_id, "kind": "bring_up", "train": bool(train), "taps": taps,
           "words": int(words), "latency": [int(low), int(high)], "seed": int(seed),
           "plant": bool(plant)}
    job.update(options)
    return job


def bring_up(plant, partner, folder, train=True, taps=None, words=40,
             partner_latency_cycles=(4, 16), seed=1, **options):
    """Reset, start and run the sequencer to READY or a fault, with the plant answering the
    detector and the partner the training; then PRBS7 is selected again and `words` d8
    words are recorded from its seed on, d8[0] first in time within a word."""
    job = bring_up_job(0, train=train, taps=taps, words=words,
                       partner_latency_cycles=partner_latency_cycles, seed=seed,
                       plant=plant is not None, **options)
    return _bring_up_result(_one(job, folder, {0: {"plant": plant, "partner": partner}}))


def dcc_loop(plant, folder, settle=None, max_steps=None):
    """Bring-up without training; the result's dcc_code is the code that the loop loaded."""
    return bring_up(plant, None, folder, train=False, words=0, settle=settle,
                    max_steps=max_steps)


def result_of(raw):
    """BringUp from a raw bring_up result of run_jobs."""
    if "error" in raw:
        raise LogicRunError(f"bring_up job {raw.get('id')}: {raw['error']}")
    return _bring_up_result(raw)


if __name__ == "__main__":
    sys.exit("logic_run is a module; the logic bench is benches/logic.py")
