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
| `constraint.sdc` | the clocks, port budgets and the design review's relations (C2, F1, F7); read by the flow and by `sta.tcl` |
| `pre_cts.tcl` | hides `done_n`'s logic pins from the tree builder |
| `post_cts.tcl` | takes the loop's pins off the trees, reads the SDC again on the built tree, repairs setup and hold, then delays `sen`'s rise behind `mkey` (see below) |
| `sta.tcl` | loads `6_final.odb` and `6_final.spef` with one corner's Liberty and the SDC, and prints that corner's slacks |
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
| `done_n` (F1) | a clock of its own on its port; its falling edge captures `match_n`, which arrives the capture margin ahead (`-max` input delay) and holds until `cb` resets the array (`-min`: the sequencer's shortest `done_n` to `cb` path plus the macro's 0.52 ns reset) |
| `mkey` before `sen` (C2) | a zero-cycle data check from the rising `sen` pin to each `mkey` pin |
| loop (F7) | budgets of 1.40 ns for `clk` to `sen`, 0.90 ns for `done_n` falling to `cb`, and the rest of the 3.67 ns left by the macro's 6.33 ns for `done_n` rising to the `clk` registers |
| crossings | `set_max_delay -ignore_clock_latency` between the `clk` and `done_n` registers, with no hold check |
| user ports | 2.0 ns in and out of the cycle, 0.1 ns input hold |

## Steps of the flow for the loop and C2

The stock tree builder balances every sink, about 0.8 ns after the `clk`
port and 0.6 ns after `done_n`'s port at the slow corner. After the tree,
`post_cts.tcl` changes the design as follows:

| step | what it does | why |
|---|---|---|
| move to `done_n`'s port net | `done_phase`, its copy `cb_phase` that drives `cb` alone, and every logic pin that takes `done_n` as data; the tree buffers left without loads go | the loop's `done_n` paths start at once, not below the tree; the capture flops of `match_n` stay on the tree |
| move to the `clk` port's net | `request_phase` | `sen` then waits on the key slot flops, whose `mkey` paths are shorter than the one through `request_phase`'s sixteen selects; the ready part pays for the earlier clock |
| repair | `repair_timing` at both corners | as in the stock flow |
| delay `sen` (C2) | a `clkdlybuf4s50_1`, then `buf_1` cells, on `request_phase`'s way into `sen`'s select, until the C2 check has 0.1 ns at both corners; the buffers and the select are kept from the repair after global routing | `mkey` and `sen` leave the same `clk` edge; only `sen`'s rise moves, as it falls through `done_phase` |

The moved flops see the ideal clock edge that the SDC puts on each port.
The sequencer gives `sen` a select of its own and `cb` an XNOR of its own
(`rtl/pulkey_seq.sv`), so the delay slows neither `cb` nor `mkey`.

## Figures

| figure | meaning |
|---|---|
| `setup_slack_ns` | worst setup slack over the three corners, every path group |
| `hold_slack_ns` | worst hold slack over the three corners |
| `key_sen_slack_ns` | worst slack of the C2 data check over the three corners |
| `violations` | DRC markers + antenna violations + unrouted nets of the routed design |
| `loop_slack_ns` | 10 ns less the macro's 6.33 ns and the sequencer's three routed paths at the slow corner |

A figure whose log is missing fails the bench; it never prints as zero.

Design run of 4a580d6 (`flow/run.sh`):

| figure | value | limit |
|---|---|---|
| `setup_slack_ns` | -2.60 (ss_n40C_1v60), -0.04 (ff_n40C_1v95), -0.12 (ff_100C_1v95) | at least 0, missed |
| `hold_slack_ns` | 0.24 | at least 0 |
| `key_sen_slack_ns` | 0.05 (ff_n40C_1v95), 0.09 (ss_n40C_1v60), 0.13 (ff_100C_1v95) | at least 0 |
| `violations` | 0 | 0 |
| `loop_slack_ns` | -2.63: `clk` to `sen` 3.48 ns, `done_n` to `cb` 1.38 ns, `done_n` rising to the `clk` registers 1.24 ns | |

Holding `sen` behind `mkey` costs the loop about 1.5 ns at the slow corner;
Design failures, "Sequencer timing in the stock flow", has the attempts.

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

Design run of 6a05a69 (`flow/run.sh`, on the sequencer that the flow's
figures above describe):

| figure | slow (ss_n40C_1v60, ss_cold) | fast (ff_n40C_1v95, ff_hot) |
|---|---|---|
| searches at the model's own delay | 60 | 60 |
| late searches (`gate_late` 60 in all) | 60 | 0 |
| wrong flags (`gate_errors` 0 in all) | 0 | 0 |
| model's own `sen` to `done_n` | 4.86 ns | 2.31 ns |
| largest with no late search and no wrong flag | 3.36 ns | 7.71 ns |
| `gate_headroom_*_ns` | -1.50 | 5.40 |
| `clk` to `sen` rising, in the run | 3.22 ns | 1.09 ns |
| `done_n` falling to `cb` rising, in the run | 1.43 ns | 0.42 ns |
| SDF entries applied | 1160 of 1160 cell paths, 1234 of 1267 wires | the same |

At the slow corner every search is late at the model's own delay, as the
loop slack of -2.63 ns says; the run meets the clock only with the macro 1.5
ns faster. The 33 wires that Icarus could not annotate at each corner are on
port nets, at most 0.007 ns.
