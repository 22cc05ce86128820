"""The behavioural mux2_cml stand-in takes the size parameter that the tap slice passes."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DECK = """* behavioural mux2_cml at tap sizes
.param vdd=0.7
.include {stand_in}
vsup vdd 0 0.7
vhigh high 0 0.7
xeven high 0 0 high high 0 evenp evenn 0 vdd 0 mux2_cml size={size}
xodd high 0 0 high 0 high oddp oddn 0 vdd 0 mux2_cml size={size}
.control
op
print v(evenp) v(evenn) v(oddp) v(oddn)
.endc
.end
"""


def levels(tmp_path, size):
    deck = tmp_path / f"mux_{size}.sp"
    deck.write_text(DECK.format(stand_in=ROOT / "benches" / "behavioural" / "mux2_cml.sp",
                                size=size))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=60, cwd=tmp_path)
    values = dict(re.findall(r"^v\((\w+)\) = (\S+)$", run.stdout, re.M))
    assert set(values) == {"evenp", "evenn", "oddp", "oddn"}, run.stdout + run.stderr
    return {name: float(value) for name, value in values.items()}


def test_stand_in_selects_by_clock_at_every_tap_size(tmp_path):
    for size in (2, 3, 5):
        v = levels(tmp_path, size)
        # even selected (ck high): de high, so outp high; odd selected: do low, so outp low
        assert abs(v["evenp"] - 0.7) < 1e-3 and abs(v["evenn"] - 0.45) < 1e-3
        assert abs(v["oddp"] - 0.45) < 1e-3 and abs(v["oddn"] - 0.7) < 1e-3
