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
                 duty plant, eye at 1e-12; plays the link partner and the detector for the logic
 flow: the logic through the kit's stock OpenROAD flow on asap7, slow and fast corners, 5 % derate
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the register map, the
bring-up sequence, every row with its figure at each corner, the energy breakdown, the eye at
1e-12 and what is not covered.

Every block of the data path is a hand-written subcircuit in `circuits/`, with the reason for
each size beside the device. Ports, signal levels, clock edges and bit order are in
[doc/blocks.rst](doc/blocks.rst). A word leaves `word[0]` (`d8[0]`) first. The lane bench is
described in [doc/lane.rst](doc/lane.rst), the blocks in [doc/clock.rst](doc/clock.rst),
[doc/dcc.rst](doc/dcc.rst), [doc/cmos_path.rst](doc/cmos_path.rst),
[doc/predriver.rst](doc/predriver.rst), [doc/driver.rst](doc/driver.rst) and
[doc/channel.rst](doc/channel.rst), mismatch in [doc/mismatch.rst](doc/mismatch.rst), the logic in
[doc/logic.rst](doc/logic.rst), the model in [doc/model.rst](doc/model.rst), the flow in [doc/flow.rst](doc/flow.rst), the supply bench in
[doc/supply.rst](doc/supply.rst), the CPU of every bench in [doc/cpu.rst](doc/cpu.rst), every
row's margin at 1x and 2x tap-slice wire loads in [doc/margins.rst](doc/margins.rst), the
crossed corners in [doc/corners.rst](doc/corners.rst), the design review in
[doc/design_review.rst](doc/design_review.rst), and each design failure met on the way in
`doc/notes/`.

## Results

The figures below come from the whole `signoff run signoff/arkpeak.toml` that `.ci/run` made in
a clean clone of commit bf9a007 (empty HOME, 8 cores, 17 min 42 s of wall time for the whole of
`.ci/run`): SIGNOFF OPEN, spec 90 of 93 items with the three failures on the pending list,
faults 4 of 4 caught, 1043 unit tests passed. Lane,
supply, predriver and the other transistor figures come from the schematic (transistors with
0.15 fF wire loads, no layout), model figures from the model built in the model bench on
transistor pulse runs of that corner, flow figures from the routed logic. The lane carries 272
bits of the RTL's PRBS7 serialiser (16 lead-in, 256 compared) at 16 Gb/s through the pads, the
package path and the channel, with the tap and duty-cycle codes that the RTL found in Icarus
on the model of the committed blocks data of the same corner (which the model bench held equal
to its own block runs in the same run, codes and data alike) and ``d8`` launched at the routed
logic's arrival. Its bench clock carries 0.2 ps rms of seeded jitter, at a 42 % input duty at
ss and 58 % at ff with the duty-cycle code that the logic found for it, and at ss the lane sends
the model's two worst-case patterns (280 bits) after the PRBS7 bits. A short run
proves no low error rate: the error counts are over 256 bits and nothing more, and the eye at
1e-12 is a model estimate. Every row at every corner, with its limit and margin, is in the
datasheet ([doc/datasheet.rst](doc/datasheet.rst)).

| figure | bench | tt | ss | ff | limit |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | lane | 0 / 256 | 0 / 256 | 0 / 256 | 0 errors, at least 254 bits |
| tap codes trained by the logic (pre, main, post) | lane | 0, 45, 18 | 1, 45, 17 | 1, 44, 18 | sum 63 |
| far-end eye height (mVppd) | lane | 127.7 | 109.3 | 151.0 | at least 60 at ss |
| far-end eye width (UI) | lane | 0.907 | 0.870 | 0.910 | at least 0.55 at ss |
| model against lane, eye height (%) | lane | 8.2 | 9.8 | 6.0 | at most 20 |
| worst-case patterns at ss: lane / model on the same bits (mVppd), difference (%) | lane | | 103.1 / 101.6, 1.5 | | at most 10 (own) |
| energy, supply and far-end termination (pJ/bit) | lane | 1.001 | 0.789 | 1.302 | at most 2.0 at tt; 0.9 at tt (stretch) |
| energy, the IP's own supply without the far-end termination (pJ/bit) | lane | 0.742 | 0.569 | 0.995 | |
| lowest pad voltage / main tail (V) | lane | 0.352 / 0.172 | 0.355 / 0.141 | 0.354 / 0.198 | at least 0.32 / 0.1 (own) |
| time points / Newton iterations a sent bit | lane | 40.7 / 155 | 36.2 / 134 | 41.9 / 166 | at most 45 / 180 (own) |
| eye height lost under the package path (%) | supply | -1.32 | -0.61 | -1.64 | at most 20 |
| supply ripple at the lane node, packaged (mVpp) | supply | 2.27 | 1.72 | 3.00 | |
| model eye at the trained codes (mVppd), trained over best | model | 138.3, 0.984 | 120.0, 0.992 | 160.0, 0.986 | at least 60 at ss |
| model eye at 1e-12, height (mVppd) / width (UI), estimate | model | 119.5 / 0.834 | 104.8 / 0.845 | 139.6 / 0.824 | at least 60 / 0.55 (stretch) |
| noise (mV rms) / random jitter (ps rms) that it assumes | model | 0.275 / 0.086 | 0.264 / 0.142 | 0.282 / 0.067 | |
| corrected duty, 42 to 58 % inputs, nominal and 4 seeds (%) | dcc | 49.30 to 50.53 | 48.95 to 50.47 | 49.61 to 50.33 | 48 to 52 |
| logic bench failures / cases | logic | 0 / 111 | | | 0 failures |
| predriver bandwidth with / without its fai (GHz), the fai's edge gain | predriver, predriver_bare | 12.75 / 10.11, 1.162 | 12.82 / 10.51, 1.117 | 13.03 / 10.23, 1.173 | at least 12 / at most 12, at least 1.1 (own) |
| predriver peaking (dB) | predriver | 0.46 | 0.33 | 0.46 | at most 3 |
| full-swing edge over ac bandwidth | predriver | up to 1.41 | up to 1.35 | up to 1.47 | 0.9 to 1.1 (own, out of reach, listed) |
| largest de-emphasis (dB) | deemphasis | 10.31 | 10.35 | 10.28 | at least 9 |
| setup / hold slack, slow corner (ns) | flow | 0.043 / 0.044 | | | at least 0 |
| setup / hold slack, fast corner (ns) | flow | 0.277 / 0.014 | | | at least 0 |
| route violations, logic area (um2), cells | flow | 0, 473, 3753 | | | 0 violations |
| committed blocks data against the model bench's runs: code change, largest data change (%) | model | 0, 0 | 0, 0 | 0, 0 | 0 codes, 0.5 and 0.05 (own) |
| pre and post per unit against main (%), check pulse run (%), main current spread at 3 sigma (%) | model, mismatch | 17.1, 3.7, 6.8 | 20.0, 3.2, 5.8 | 15.3, 5.1, 7.1 | within 5 (own, listed miss), at most 5 (own, listed miss at ff), at most 10 (own) |
| bias loops: lowest DC loop gain (dB), DAC cells' lowest gm/gds, largest loop error (mV) | bias | 41.2, 37.9, 0.34 | 33.7, 21.4, 0.61 | 42.2, 43.2, 0.21 | at least 20, at least 3, at most 2 (own) |
| mux swing a side (V), its 3 sigma; predriver swing at 3 sigma | predriver, mismatch | 0.374, 0.324; 0.355 | 0.355, 0.319; 0.351 | 0.394, 0.336; 0.365 | at least 0.3; 0.33 (own) |
| main tail at 3 sigma less the dip at main 63 (V) | mismatch | 0.130 | 0.104 | 0.148 | at least 0.1 (own) |
| lowest pad of the lane moved to 3 sigma of the DC output low (V) | mismatch | 0.326 | 0.337 | 0.323 | at least 0.32 (own) |

Over seeds 1 to 16 the duty-cycle loop fails at ff on seeds 8 and 15 and leaves the duty
uncorrected, so the duty row is not met with mismatch (listed, `dcc_reach_seeds`; `make mismatch`
on commit a5707ef, schematic).

Rows marked "own" are the project's own, from the design review. The flow figures sit in the tt
column because the flow runs once and times the kit's slow and fast corners itself. The three
failing rows, `predriver_edge_ac_high` (out of reach, with three recorded attempts),
`tap_weight_deviation` and `check_pulse_error` (at ff), the duty row's miss with mismatch
(`dcc_reach_seeds`) and every crossed-corner miss stay in
`signoff/pending` with their best figures and attempts. The eyes at tt, ss and ff are in
`doc/lane_eye_*.png`, the bathtub at ss in [doc/bathtub_ss.png](doc/bathtub_ss.png), the
training and duty-cycle loop traces in `doc/training_trace_ss.png` and
`doc/dcc_trace_ss.png`, and the channel loss in [doc/channel_loss.png](doc/channel_loss.png).

### Energy

Each block group draws from its own supply port through a 0 V meter, so the items add up to
the total (same run, schematic, pJ/bit).

| item | tt | ss | ff |
|---|---|---|---|
| clock path (clk_rx, clk_buffer, divider, dcc_det) | 0.052 | 0.041 | 0.069 |
| CMOS serialiser and retimer | 0.008 | 0.007 | 0.010 |
| CML muxes and predrivers with their fais | 0.293 | 0.226 | 0.384 |
| driver, DACs, bias, pads and decap | 0.386 | 0.293 | 0.526 |
| package path | 0.004 | 0.002 | 0.006 |
| far-end termination rail | 0.258 | 0.220 | 0.307 |
| total | 1.001 | 0.789 | 1.302 |
| the IP's own supply, total less the termination rail | 0.742 | 0.569 | 0.995 |

Both totals are pre-layout and include no PLL (the 8 GHz clock comes from the bench).

### Margins and crossed corners

[doc/margins.rst](doc/margins.rst) gives every row's figure, limit and margin at every corner
with the tap slices' wire loads at 1x and at 2x, from the two whole runs of commit 2a09e79,
before the fai's output degeneration rose to 9 kohm a unit and the retimer's output buffers
were sized. Doubling the wire loads took 0.05 GHz off the predriver's bandwidth and left every
row inside its limit but the listed `predriver_edge_ac_high`. [doc/corners.rst](doc/corners.rst)
runs each block's shortest bench at the 32 crossed corners (outside CI) on commits of that
time. What failed there and was not mended since is listed in `signoff/pending` with its
attempts: the predriver's bandwidth, swing and need of the fai at single crossings, the
detector's strobe bisection at three combinations, and the main tail at ss, 0 C, 0.665 V with
the passives 15 % low.

## Getting started

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`,
cocotb among them; ngspice, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and `signoff` must
be on the machine):

```
make lane     # block runs, model and RTL training at tt, then the whole transistor lane
make test     # unit tests of the measurements, the model, the logic's checks and the benches
```

`make lane` prints errors, bits, eye, energy, the trained codes, the model's agreement and the
CPU time, and exits non-zero while a lane row is unmet. In a fresh clone of commit 5ede63a with
an empty HOME, on two cores, `make lane` set itself up and ran the lane at tt in 14 minutes
(every lane row met, the figures of the CI run above), and `make test` passed its 719 tests. `make sim BENCH=predriver CORNER=ss`
runs one bench at one corner, `make lint synth-check` lints the RTL with Verilator and reads
it into Yosys, `make blocks-cases` remakes the model's transistor data in `tests/cases/` that
the logic, lane and supply benches use (about 25 CPU minutes; after a circuit change the lane
and supply benches make their own block runs and the model bench's own `blocks_committed_*`
rows fail until it is run), and `make signoff` runs the whole sign-off as CI
does.
`make flow` runs the logic through the stock OpenROAD flow into `build/flow` (about 10 minutes
of wall time on four threads) and `make routed-delays` writes `flow/routed_delays.json` from it.
`make two-core` times a whole sign-off run on two cores into `build/two_core`, `make cpu-table`
writes [doc/cpu.rst](doc/cpu.rst) from a finished run, and `make results` writes the datasheet's
table of rows, [doc/results.rst](doc/results.rst).
Three longer sweeps run outside CI and write generated tables: `make crossed` runs each block's
shortest bench at the 32 crossed corners and at tt into [doc/corners.rst](doc/corners.rst)
(`BENCHES="driver_op bias_startup"` for a few; the bias bench's crossings on the replica bias
are in [doc/corners_bias.rst](doc/corners_bias.rst), made with `BENCHES=bias
CROSSED_DOC=doc/corners_bias.rst`), `make margins` runs the whole sign-off at
1x and 2x tap-slice wire loads side by side into [doc/margins.rst](doc/margins.rst), and
`make mismatch` runs the mismatch bench with 32 seeds and the duty-cycle bench with seeds 1 to
16 at tt, ss and ff into the seeded section of [doc/mismatch.rst](doc/mismatch.rst)
(`MISMATCH_CORNERS=tt DCC_SEEDS=0` for the mismatch bench at one corner).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs
every bench of `signoff/arkpeak.toml` at the typical, slow and fast corners and holds each
figure to the specification's locked limits (`signoff/arkpeak.limits.toml`, a copy of the
lock). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`, which also names every block, bench
and fault of the specification that is not built yet. CI (`.ci/run`) starts the whole sign-off
(`make signoff`, two jobs a core and four more, so that the flow starts with the first) and
runs `make test` and `make lint synth-check` beside it,
and passes on `SIGNOFF OPEN` or `SIGNOFF PASS` when those pass too.
It took 19 min 8 s on 8 cores in its closing run (commit 9cde4a6, spec check 918 s, faults
check 228 s), against 31 min 36 s to 36 min 25 s in the clean-clone runs of commits 3243861,
4033410 and e1903f9 on nearly the same benches. The machine made the difference, and the aim
stays listed until it holds with margin (pending list, `ci_wall_time`, and the design note "CI
over its 30 minutes"). The timed
run on two cores (`make two-core`, commit 98f20e9) took 71 min 21 s, and the CPU of every bench
from it is in [doc/cpu.rst](doc/cpu.rst).

Four planted faults, each a patch under `tests/faults/` that the sign-off applies to a copy,
show that the rows catch a designer's slip: a post tap with its drains swapped in the driver
must fail `model_eye_height_slow`, a fai whose output pair takes its gates from its own side
(no gyrator) must fail `predriver_bandwidth`, a reversed duty-cycle step in the RTL must
fail the logic bench's own row `logic_dcc_named`, and a flow whose detailed router stops after
its first iteration must fail `flow_route_violations`. After the verdict CI prints the figures that
no row holds (`make figures`): the predriver's bandwidth with and without its fai, the fai's
gain, the slice currents and the lane's energy by block group.

## Repository

| folder | contents |
|---|---|
| `circuits/` | leaf blocks, the tap slice and lane top (`tap_slice.sp`, `arkpeak_tx.sp`), the tap slices' wire loads at 1x and 2x (`wire/`), the channel (`channel/`), and the benches' data flop and predriver case (`bench/`) |
| `benches/` | ngspice decks and the Python scripts that run and measure them, the logic bench and its runner (`logic_tb/` for cocotb), the generators of the margins, crossed-corner and CPU tables, and `design.toml`, the configuration of the design benches and crossed corners that CI does not run; `behavioural/` holds stand-ins used to close the lane before the transistor blocks |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file (top `arkpeak_logic`) |
| `model/` | the channel's RLGC values and transfer, the lane model (pulses, eyes, search), the eye at 1e-12 and the duty plant |
| `flow/` | the OpenROAD flow's configuration, constraints and scripts, its report reader, and the routed `d8` arrivals that the lane reads (`routed_delays.json`, generated by `flow/delays.py`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with `cases/` for inputs the project writes (the model's transistor data among them) and `faults/` for the planted faults |
| `doc/` | block descriptions, the design review, design notes and plots |
