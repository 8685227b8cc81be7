# Sequencer flow

`flow/run.sh` (or `make flow`) takes `rtl/pulkey_seq.sv` through the stock
OpenROAD-flow-scripts on sky130hd, then times the routed sequencer at the slow
and fast corners and counts its layout violations. It is the `flow` command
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
