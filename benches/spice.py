"""Batch ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

# ASAP7 runs can abort and still exit 0, so the log is read as well
FATAL_LOG = re.compile(
    r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
    r"no convergence|simulation interrupted|cannot|could not|unknown subckt|"
    r"undefined)", re.IGNORECASE)


ROOT = Path(__file__).resolve().parents[1]

# corners of the locked limits, for runs outside signoff
CORNERS = {
    "tt": {"vdd": 0.70, "temp": 25, "res_scale": 1.0, "cap_scale": 1.0, "models": "7nm_TT.pm"},
    "ss": {"vdd": 0.665, "temp": 105, "res_scale": 1.15, "cap_scale": 1.15, "models": "7nm_SS.pm"},
    "ff": {"vdd": 0.735, "temp": 0, "res_scale": 0.85, "cap_scale": 0.85, "models": "7nm_FF.pm"},
}


class SpiceError(RuntimeError):
    """A failed run; cpu_s holds the CPU seconds that the run took before it failed."""

    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


def corner_settings(name, blocks, wire="1x"):
    """Corner from signoff's environment when it runs the bench, else from the table above with
    the tap slices' wire loads of circuits/wire/WIRE.sp (1x is the sign-off default)."""
    if os.environ.get("SIGNOFF_HEADER"):
        missing = [key for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise SpiceError("missing environment " + ", ".join(missing))
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": [f".include {os.environ['SIGNOFF_HEADER']}",
                       f".include {os.environ['SIGNOFF_NETLIST']}"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "res_scale": float(os.environ["SIGNOFF_RES_SCALE"]) if os.environ.get("SIGNOFF_RES_SCALE") else None,
            "cap_scale": float(os.environ["SIGNOFF_CAP_SCALE"]) if os.environ.get("SIGNOFF_CAP_SCALE") else None,
        }
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}")
    corner = CORNERS[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / corner["models"]
    header = [
        f".include {models}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} res_scale={corner['res_scale']} cap_scale={corner['cap_scale']}",
        f".include {ROOT / 'circuits' / 'wire' / (wire + '.sp')}",
    ]
    header += [f".include {ROOT / 'circuits' / (block + '.sp')}" for block in blocks]
    return {"name": name, "vdd": corner["vdd"], "header": header, "dir": None,
            "res_scale": corner["res_scale"], "cap_scale": corner["cap_scale"]}


def run(folder, deck):
    """Run one deck in its own folder, single-threaded; return the CPU seconds it took."""
    folder = Path(folder)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError(f"{osdi} is missing")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    log = folder / (Path(deck).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, Path(deck).name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout + result.stderr
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {log}", cpu)
    for line in text.splitlines():
        if FATAL_LOG.search(line) and "warning" not in line.lower():
            raise SpiceError(f"ngspice reported: {line.strip()}; see {log}", cpu)
    return cpu


STAT_LINE = re.compile(r"^\s*Transient (iterations|timepoints)\s*=\s*(\d+)\s*$", re.MULTILINE)


def transient_counts(log_path):
    """Newton iterations and time points of a transient, from a log with 'rusage all'."""
    text = Path(log_path).read_text(errors="replace") if Path(log_path).is_file() else ""
    counts = {name: int(value) for name, value in STAT_LINE.findall(text)}
    if set(counts) != {"iterations", "timepoints"}:
        raise SpiceError(f"{log_path}: no transient iteration and time point counts")
    return counts["iterations"], counts["timepoints"]
