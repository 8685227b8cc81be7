# Sequencer flow

`flow/run.sh` (or `make flow`) takes `rtl/pulkey_seq.sv` through the stock
OpenROAD-flow-scripts on sky130hd, then times the routed sequencer at the slow
and fast corners, counts its layout violations, and runs the routed netlist
with its delays around the macro's model. It is the `flow` command
bench of `signoff/pulkey.toml`. You need `$FLOW_HOME` (the installed ORFS
`flow` folder), OpenROAD, Yosys with `read_slang`, and the kit under
`$PDK_ROOT`. All results go to `build/flow`; nothing is written into
`$FLOW_HOME`.

## Files

| file | what it does |
|---|---|
| `run.sh` | runs `make -C $FLOW_HOME` for synth, floorplan, place, cts, route and finish on two threads (`FLOW_THREADS`), then `sta.tcl` at each corner and `violations.tcl`, and prints the figures |
| `config.mk` | the design's ORFS configuration: the slang front end, repair at `CORNERS = slow fast`, buffers on the input ports only, the floorplan, and the CTS hooks |
| `constraint.sdc` | the clocks, port budgets and the design review's relations (C2, F1, G1 to G3, H1); read by the flow and by `sta.tcl` |
| `io_constraints.tcl` | keeps `sen`, `done_n` and `cb` together on one edge |
| `pre_cts.tcl` | hides `done_n`'s and the gated clocks' logic pins and the key gates' clock pins from the tree builder |
| `post_cts.tcl` | takes those pins off the trees, reads the SDC again on the built tree, and repairs setup and hold (see below) |
| `sta.tcl` | loads `6_final.odb` and `6_final.spef` with one corner's Liberty and the SDC, sums the loop from the routed paths and the macro's halves, and prints that corner's slacks |
| `violations.tcl` | counts the detailed router's DRC markers, antenna violations and unrouted nets |
| `write_sdf.tcl` | loads the routed design at one corner as `sta.tcl` does and writes its SDF and netlist |
| `gate_level.sh` | the gate-level run (`make gate` alone, after a flow run): `write_sdf.tcl` at two corners, then `gate_tb.sv` in Icarus at each |
| `gate_tb.sv` | the routed netlist around `model/pulkey_model.sv`, with a scoreboard and the delay sweep |

`make lvs` of the flow fails as installed, so the flow stops at the final
report; the GDS is not checked by KLayout or Magic here.

## Corners

| corner | Liberty | capture margin of `match_n` |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | 0.90 ns (ss_cold) |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | 0.45 ns (ff_hot) |
| fast_hot | `sky130_fd_sc_hd__ff_100C_1v95` | 0.45 ns (ff_hot) |

Every corner has a 5% early and late derate on cells and nets, and the one
RC extraction of the platform (`rcx_patterns.rules`).

## Constraints

| relation | how the SDC states it |
|---|---|
| clock `clk` | 10 ns, 0.2 ns setup and 0.05 ns hold uncertainty |
| `done_n` (F1) | a clock of its own on its port for the flops that capture `match_n` on its fall; `match_n` arrives the capture margin ahead (`-max` input delay) and holds until `cb` resets the array (`-min`) |
| `done_n` as data (G3) | where it enters logic its clock stops, and its fall and rise are input delays on `clk`: the routed `clk` to `sen` path plus the macro's rise half, and the routed reset start plus the macro's fall half; its drive is a `clkinv_1` |
| loop (G1, G3) | `done_n` rising reaches the clock gate's latch, `busy` and the flight flag's clear before the next edge; `sen` and `cb` have budgets for the repair, which `sta.tcl` replaces by the routed paths |
| `mkey` (C2) | every `mkey` pin settles within the timer's hold-back after `sen` rises at the next edge (0.93 ns at the slow corner, 0.40 ns at the fast ones, from the skew bench) |
| key gate | its clock gating check is disabled, as `done_n` opens it at any time while `clk` is low |
| false edges (G2) | `done_n` rising to `sen` rising and `cb` falling, the flight flag to `sen` and `cb`, `current_key` to `mkey` |
| crossings (H1) | `request_phase` reaches the `done_n` flops within the macro's rise half; the captured flags reach the `clk` registers within `done_n`'s low width and its rise path to the clock gate |
| user ports | 2.0 ns in and out of the cycle, 0.1 ns input hold |

The macro's halves are typed into the SDC from the search bench at ss_cold
(slow) and ff_hot (fast), with 28 fF on `done_n`.

## Steps of the flow for the loop

| step | what it does | why |
|---|---|---|
| pin placement (`io_constraints.tcl`) | `sen`, `done_n` and `cb` on one edge | `done_n`'s wire is part of the loop |
| before the tree (`pre_cts.tcl`) | disables `done_n`'s logic pins, the gated clocks' logic pins (`sen`'s and `cb`'s gates, `mkey`'s selects) and the key gates' clock pins | the tree builder would follow them out through the ports (it crashed on `sen`'s gate) or balance every sink against them |
| tree | no delay buffers (`-delay_buffer_derate 0`) | they balanced every sink against the gated subtrees and took the `clk` tree to 1.8 ns |
| after the tree (`post_cts.tcl`) | moves `done_n`'s logic pins onto its port net and the gated clocks' logic pins onto the gates' outputs, drops tree buffers left without loads, reads the SDC again and repairs setup and hold | the loop's paths start at once, not below a tree buffer |

## Figures

`sta.tcl` measures the routed `clk` to `sen` path, places `done_n`'s fall,
measures the reset's start (the later of `done_n` falling and `clk` falling
to `cb` rising), places `done_n`'s rise, and then reports. Its `loop:` lines
give each real edge of the loop at each corner.

| figure | meaning |
|---|---|
| `setup_slack_ns` | worst setup slack over the three corners, every path group but `sen`'s and `cb`'s own budgets, which the loop replaces |
| `hold_slack_ns` | worst hold slack over the three corners |
| `loop_slack_ns` | 10 ns less the loop's sum, worst of the three corners |
| `key_sen_slack_ns` | worst C2 slack over the three corners, for the key of the latest `done_n` that still launches |
| `crossing_slack_ns` | worst slack of the captured flags into the `clk` registers |
| `clk_high_max_ns` | the longest `clk` high time that the loop allows, worst of the three corners |
| `violations` | DRC markers + antenna violations + unrouted nets of the routed design |

A figure whose log is missing fails the bench; it never prints as zero. The
figures of the design run of d744fee are in the datasheet, section
Self-timed loop, and in Design failures, "One search a cycle at the slow
corner".

## Gate-level run

`gate_level.sh` runs the routed netlist, with the kit's cell models
(`sky130_fd_sc_hd.v` and `primitives.v`, timing views) and one corner's SDF,
around the real-number model with the parameters of the matching macro
corner. `run.sh` calls it after the violation count; you can also run it
alone with `make gate` once `build/flow` holds a flow run. It writes to
`build/gate` (`build/flow/gate` when `run.sh` calls it).

| flow corner | Liberty and SDF | model parameters |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | `model/pulkey_model_params_ss_cold.svh` |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | `model/pulkey_model_params_ff_hot.svh` |

`make model_corners` writes the two parameter files from the model bench at
ss_cold and ff_hot. The model includes `pulkey_model_params.svh` by name, so
the run puts a copy of the corner's file under that name in a folder of its
own, ahead of `model/` on the include path, and checks the model's
`TIMER_NS` against the file.

At each corner the bench:

| step | what it does |
|---|---|
| start | resets the sequencer, wakes the macro and writes all 16 words |
| own delay | 60 back-to-back searches, a quarter of them for missing keys, with a write (a copy of one word, so two words match) and a power-down between them, at the model's own `sen` to `done_n` delay |
| sweep | from the model's own delay, 12 searches at each 0.1 ns step (the model's `search_scale`), upward until one is late, or downward until none is |

The scoreboard checks `match`, `hit`, `valid` and `late` at each clock edge,
and `index` when the netlist has an `index[3:0]` port. A search is late when
its flags come after the second edge from its launch. X or Z on an output and
every misuse that the model flags count as errors.

Icarus needs `-gspecify` for the cells' path delays, `-ginterconnect` for the
wire delays and `-Tmax` for the SDF's max column. It cannot put a wire delay
on a net that is a port of the sequencer (the largest such delay is printed,
a few picoseconds); any other SDF entry it cannot apply fails the run. It
ignores the cells' timing checks, so this run shows function with real
delays, and STA alone proves setup and hold. The SDF holds the corner's delays
without the SDC's 5% derate. `write_sdf.tcl` renames the kept hierarchy's
instances (`key_pick[0].bit_select/_0_` becomes `key_pick_0__bit_select__0_`)
because Icarus's SDF reader splits an instance name at every dot or slash,
even an escaped one. The model prints one "X or Z on a control pin" before
the reset reaches the cells; the scoreboard starts after the reset.

| figure | meaning |
|---|---|
| `gate_searches` | searches scored at the model's own delay, both corners |
| `gate_late` | of those, searches flagged late |
| `gate_errors` | wrong flags, unknown outputs and model misuse at the model's own delay, both corners |
| `gate_sdf_unapplied` | port wire delays that Icarus could not apply, both corners |
| `gate_model_delay_slow_ns`, `gate_model_delay_fast_ns` | the model's own `sen` to `done_n` delay at ss_cold and ff_hot |
| `gate_largest_delay_slow_ns`, `gate_largest_delay_fast_ns` | the largest delay on the sweep's 0.1 ns grid with no late search and no wrong flag |
| `gate_headroom_slow_ns`, `gate_headroom_fast_ns` | the largest delay less the model's own; negative when the model's own delay is already late |

A figure that cannot be computed fails the run; none prints as zero.

The model flags a key that moves after `sen` rises by more than the lag that
the macro takes at its corner (`key_holdback`, from the skew bench: 0.93 ns at
ss_cold, 0.40 ns at ff_hot), which `gate_level.sh` passes to the bench.

Gate-level run of the routed netlist of d744fee (design run):

| figure | slow (ss_n40C_1v60, ss_cold) | fast (ff_n40C_1v95, ff_hot) |
|---|---|---|
| searches at the model's own delay | 60 | 60 |
| late searches | 0 | 0 |
| wrong flags and misuse | 0 | 0 |
| model's own `sen` to `done_n` | 4.97 ns | 2.38 ns |
| largest with no late search and no wrong flag | 5.57 ns | 8.28 ns |
| `gate_headroom_*_ns` | 0.60 | 5.90 |
| `clk` to `sen` rising, in the run | 1.01 ns | 0.35 ns |
| SDF entries applied | 1473 of 1473 cell paths, 1596 of 1627 wires | the same |

At the slow corner the first late search comes 0.6 ns above the model's own
delay, while STA, with its derate, uncertainty and `done_n` drive, leaves the
loop 0.05 ns. The 31 wires that Icarus could not annotate are on port nets.
