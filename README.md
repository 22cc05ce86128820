# Arkpeak

Arkpeak is a 16 Gb/s NRZ current-mode transmitter lane for the host-facing electrical side of
an optical module's retimer. It takes a 32-bit word at 500 MHz to the pad and drives a 14 dB
channel into a 50 ohm receiver, with a three-tap FFE (pre, main, post) whose predrivers are
peaked by a Mahmoudi–Salama floating active inductor instead of spiral inductors. The design is
pre-layout, at transistor level on the ASAP7 kit's low-threshold FinFETs (`nmos_lvt`,
`pmos_lvt`) for ngspice, at 0.7 V ±5 % from 0 to 105 °C.

```
 core word[31:0] ---> logic (SystemVerilog): registers, sequencer, PRBS7/31, 32:8 serialiser,
 cfg bus, cfg_clk      duty-cycle loop, tap training against the partner's eye figure
                          | d8[7:0] 2 Gb/s     | tap codes, dcc code, bias_en, div_rst    ^ dcc_out
                          v                    v                                           |
         mux_8to4 ----> mux_4to2 ----> tap_retimer --+--> mux2_cml pre  --> predriver + fai --+
         (clk2)         (clk4)         (clk8)        +--> mux2_cml main --> predriver + fai --+--> driver --> pad_esd --> channel --> 50 ohm
                                                     +--> mux2_cml post --> predriver + fai --+      ^ tap_dac x3, bias
 ckp/ckn 8 GHz --> clk_rx (duty adjuster) --> clk_buffer --> divider (clk4, clk2 = clk2g)
                                                        +--> dcc_det (chopper, RC averages, StrongARM) --> dcc_out
 vdd --0.5 nH, 0.2 ohm-- lane node --+-- vdd_clk (clock path)     --+-- vdd_cml (tap slices)
                                     +-- vdd_cmos (serialiser)     --+-- vdd_tx (driver, DACs, bias, pads, decap)

 model (Python): per-unit pulses from transistor runs at each corner --> far-end eye, search,
                 duty plant; plays the link partner and the detector for the logic in Icarus
```

Every block of the data path is a hand-written subcircuit in `circuits/`, with the reason for
each size beside the device. Ports, signal levels, clock edges and bit order are in
[doc/blocks.rst](doc/blocks.rst). A word leaves `word[0]` (`d8[0]`) first. The lane bench is
described in [doc/lane.rst](doc/lane.rst), the blocks in [doc/clock.rst](doc/clock.rst),
[doc/dcc.rst](doc/dcc.rst), [doc/cmos_path.rst](doc/cmos_path.rst),
[doc/predriver.rst](doc/predriver.rst), [doc/driver.rst](doc/driver.rst) and
[doc/channel.rst](doc/channel.rst), the logic in [doc/logic.rst](doc/logic.rst), the model in
[doc/model.rst](doc/model.rst), the CPU of every bench in [doc/cpu.rst](doc/cpu.rst), every
row's margin at 1x and 2x tap-slice wire loads in [doc/margins.rst](doc/margins.rst), the
crossed corners in [doc/corners.rst](doc/corners.rst), the design review in
[doc/design_review.rst](doc/design_review.rst), and each design failure met on the way in
`doc/notes/`.

## Results

Every figure below comes from the whole `signoff run signoff/arkpeak.toml` of commit 2a09e79
that the margins study made outside CI at 1x wire loads (`build/margins/1x`, SIGNOFF OPEN,
spec 41 of 51 items with every failure pending, faults 3 of 3 caught), bench and corner as
named, and the channel loss from `benches/channel_run.py`. The clean-clone CI run of commit
9464faf (`.ci/run`, 27 min 4 s of wall time on 8 cores, SIGNOFF OPEN) gave every row figure
the same. Lane, dcc and predriver figures
come from the schematic (transistors with 0.15 fF wire loads, no layout); model figures come
from the model, built in the same bench from transistor pulse runs of that corner. The lane
carries 272 bits of the RTL's PRBS7 serialiser (16 lead-in, 256 compared) at 16 Gb/s through
the pads, the package path and the channel, with the tap and duty-cycle codes that the RTL
found in Icarus on the model of the same corner. A short run proves no low error rate: the
error counts below are over 256 bits and nothing more.

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | lane | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits |
| tap codes trained by the logic (pre, main, post) | lane | 0, 44, 19 | 1, 41, 21 | 0, 44, 19 | sum 63 |
| duty-cycle code loaded by the logic | lane | 32 | 32 | 32 | |
| far-end eye height (mVppd) | lane | 140.0 | 119.1 | 161.9 | at least 60 at ss |
| far-end eye width (UI) | lane | 0.899 | 0.881 | 0.912 | at least 0.55 at ss |
| model eye height at the lane's codes and bits (mVppd) | lane | 138.1 | 120.6 | 160.1 | |
| model against lane, eye height (%) | lane | 1.3 | 1.3 | 1.1 | at most 20 |
| energy, supply and far-end termination (pJ/bit) | lane | 0.883 | 0.676 | 1.163 | at most 2.0 at tt; 0.9 at tt (stretch) |
| launch swing at the pad (mVppd) | lane | 630 | 545 | 722 | |
| lowest pad voltage (V) | lane | 0.378 | 0.379 | 0.371 | at least 0.32 (own) |
| lowest main tail voltage (V) | lane | 0.111 | 0.107 | 0.121 | at least 0.1 (own) |
| Newton iterations / time points of the lane transient | lane | 37971 / 9791 | 36526 / 9662 | 42422 / 10598 | printed, not gated |
| model eye at the trained codes, height (mVppd) / width (UI) | model | 138.1 / 0.918 | 120.6 / 0.918 | 160.1 / 0.920 | at least 60 / 0.55 at ss |
| best of the exhaustive search (mVppd), trained over best | model | 142.5, 0.970 | 122.7, 0.983 | 163.5, 0.979 | |
| peak-distortion eye, height (mVppd) / width (UI) | model | 107.1 / 0.79 | 100.0 / 0.81 | 125.2 / 0.80 | |
| corrected duty, 42 to 58 % inputs, nominal and 4 seeds (%) | dcc | 49.26 to 50.53 | 48.95 to 50.47 | 49.61 to 50.33 | 48 to 52 |
| detector trip movement over 8 strobe phases (% duty) | dcc_strobe | | | 0.049 | at most 0.1 (own) |
| logic bench failures / cases / unknown outputs after reset | logic | 1 / 111 / 0 | | | 0 failures, at least 6 cases, 0 unknown |
| failures among the design review's duty-cycle cases | logic | 0 of 63 | | | 0 (own) |
| predriver bandwidth with its fai (GHz) | predriver | 13.78 | 13.66 | 14.19 | at least 12 |
| predriver bandwidth without its fai (GHz) | predriver | 10.77 | 11.20 | 10.83 | at most 12 (own) |
| smallest fai gain (bandwidth with over without) | predriver | 1.185 | 1.139 | 1.209 | printed |
| predriver peaking (dB) | predriver | 0.51 | 0.36 | 0.55 | at most 3 |
| ring ratio, differential / common mode | predriver | 1.2e-5 / 3.2e-5 | 7.3e-6 / 1.7e-5 | 2.8e-5 / 7.2e-5 | at most 0.1 |
| fai peak port current over tail | predriver | 0.62 | 0.52 | 0.67 | at most 0.8 (own) |
| full-swing edge over ac bandwidth | predriver | 1.24 to 1.37 | 1.23 to 1.29 | 1.23 to 1.41 | 0.9 to 1.1 (own, missed) |
| predrivers with their fais / three muxes (mA) | predriver | 3.80 / 2.91 | 3.01 / 2.20 | 4.79 / 3.73 | at most 5.2 at tt (own) / printed |
| largest de-emphasis (dB) | deemphasis | 10.25 | 10.11 | 10.26 | at least 9 |
| largest / smallest de-emphasis step (dB) | deemphasis | 0.78 / 0.31 | 0.68 / 0.35 | 0.81 / 0.30 | at most 1.0 / at least 0.05 |
| bias start-up after a supply ramp (ns) | bias_startup | 25.4 | 32.3 | 16.2 | at most 200 (own) |
| channel loss at 8 GHz (dB) | `benches/channel_run.py` | 13.99 | | | 14 +- 0.5 |

Rows marked "own" are the project's own, from the design review. The one logic-bench failure
is a listed miss: a 16-LSB comparator offset (10 % of duty) on the ss model lands 1.023 LSB
from 50 %, because the loop averages its two trip codes in code space and the adjuster's
step grows toward the ends of its range (pending list). The lane's CPU a sent bit (1.10 to
1.41 s in this run, which shared 8 cores with a second whole run and the crossed corners) is
printed, not gated, because it moves with the host's load; the Newton iterations and time
points do not. The CPU of every bench is in [doc/cpu.rst](doc/cpu.rst). The supply-path eye
loss, the flow and the model's eye at 1e-12 are not built yet, and their rows are on the
pending list. The typical far-end eye is in [doc/lane_eye_tt.png](doc/lane_eye_tt.png), the
training trace at ss in [doc/training_trace_ss.png](doc/training_trace_ss.png) and the channel
loss in [doc/channel_loss.png](doc/channel_loss.png).

### Energy

The lane spends 0.883 pJ/bit at tt (same run, schematic), under the 0.9 pJ/bit target of the
predriver resizing, against 1.015 pJ/bit before it. Each block group draws from its own supply
port through a 0 V meter, so the items add up to the total (sum error 3e-12 pJ/bit).

| item (pJ/bit) | tt | ss | ff |
|---|---|---|---|
| clock path (clk_rx, clk_buffer, divider, dcc_det) | 0.053 | 0.041 | 0.070 |
| CMOS serialiser and retimer | 0.004 | 0.004 | 0.005 |
| CML muxes and predrivers with their fais | 0.278 | 0.200 | 0.377 |
| driver, DACs, bias, pads and decap | 0.285 | 0.210 | 0.397 |
| package path | 0.003 | 0.002 | 0.004 |
| far-end termination rail | 0.260 | 0.219 | 0.309 |
| total | 0.883 | 0.676 | 1.163 |

### Margins and crossed corners

[doc/margins.rst](doc/margins.rst) gives every row's figure, limit and margin at every corner
with the tap slices' wire loads at 1x and at 2x, from the two whole runs of commit 2a09e79
(`build/margins/1x` and `build/margins/2x`). Doubling the wire loads takes 0.05 GHz off the
predriver's bandwidth (0.4 % of its limit) and leaves every row inside its limit, and both
runs end SIGNOFF OPEN with the same items open. The largest move is at ff, where training
on the 2x model settled one code away (pre 1, main 42, post 20 against 0, 44, 19), which
moved the model's agreement from 1.1 to 0.4 % and the lowest main tail from 0.121 to
0.122 V. The only row with a negative margin is the listed `predriver_edge_ac_high` (-17 to
-28 %). [doc/corners.rst](doc/corners.rst) runs each block's shortest bench at the 32 crossed
corners (outside CI). There the predriver misses 12 GHz by up to 4 % on ff devices with
resistors 15 % high, its swing and fai current miss by 4 % and 2 % at single crossings, the
bandwidth without the fai passes 12 GHz with resistors 15 % low, the duty-cycle detector's
trip moves by up to 0.21 % over the strobe phases, and two benches find no operating point at
ss and 0 C. The lane itself, run once at ss, 0 C, 0.665 V with the passives 15 % low, had no
error in 256 bits and a 147.0 mVppd eye, but its main tail fell to 0.085 V, under the own
0.1 V row. Each of these is listed in `signoff/pending`.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`,
cocotb among them; ngspice, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and `signoff` must
be on the machine):

```
make lane     # block runs, model and RTL training at tt, then the whole transistor lane
make test     # unit tests of the measurements, the model, the logic's checks and the benches
```

`make lane` prints errors, bits, eye, energy, the trained codes, the model's agreement and the
CPU time, and exits non-zero while a lane row is unmet. `make sim BENCH=predriver CORNER=ss`
runs one bench at one corner, `make lint synth-check` lints the RTL with Verilator and reads
it into Yosys, `make blocks-cases` remakes the model's transistor data in `tests/cases/` that
the logic bench uses (about 20 CPU minutes), and `make signoff` runs the whole sign-off as CI
does.
Two longer sweeps run outside CI and write generated tables: `make crossed` runs each block's
shortest bench at the 32 crossed corners and at tt into [doc/corners.rst](doc/corners.rst)
(`BENCHES="driver_op bias_startup"` for a few), and `make margins` runs the whole sign-off at
1x and 2x tap-slice wire loads side by side into [doc/margins.rst](doc/margins.rst).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs
every bench of `signoff/arkpeak.toml` at the typical, slow and fast corners and holds each
figure to the specification's locked limits (`signoff/arkpeak.limits.toml`, a copy of the
lock). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`, which also names every block, bench
and fault of the specification that is not built yet. CI (`.ci/run`) runs `make test`, `make
lint synth-check` and then the whole sign-off, and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

Three planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy,
show that the rows catch a designer's slip: a post tap with its drains swapped in the driver
must fail `model_eye_height_slow`, a fai whose output pair takes its gates from its own side
(no gyrator) must fail `predriver_bandwidth`, and a reversed duty-cycle step in the RTL must
fail the logic bench's own row `logic_dcc_named`. After the verdict CI prints the figures that
no row holds (`make figures`): the predriver's bandwidth with and without its fai, the fai's
gain, the slice currents and the lane's energy by block group.

## Repository

| folder | contents |
|---|---|
| `circuits/` | leaf blocks, the tap slice and lane top (`tap_slice.sp`, `arkpeak_tx.sp`), the tap slices' wire loads at 1x and 2x (`wire/`), the channel (`channel/`) and the bench's data flop (`bench/`) |
| `benches/` | ngspice decks and the Python scripts that run and measure them, the logic bench and its runner (`logic_tb/` for cocotb), the generators of the margins, crossed-corner and CPU tables, and `design.toml`, the configuration of the design benches and crossed corners that CI does not run; `behavioural/` holds stand-ins used to close the lane before the transistor blocks |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file (top `arkpeak_logic`) |
| `model/` | the channel's RLGC values and transfer, the lane model (pulses, eyes, search) and the duty plant |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with `cases/` for inputs the project writes (the model's transistor data among them) and `faults/` for the planted faults |
| `doc/` | block descriptions, the design review, design notes and plots |
