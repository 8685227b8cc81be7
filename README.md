# Pulkey

Pulkey is a 16-word by 16-bit binary content-addressable memory (CAM) hard
macro on SKY130 (sky130A, 1.8 V devices), with the SystemVerilog sequencer
that runs it. A search compares a 16-bit key with all 16 stored words in one
10 ns clock cycle and returns a match flag for each word. A power-down mode
switches the periphery off and keeps the stored words.

The matchline is precharge-free. Each bit drives its own segment of the
word's matchline to the rail only when the bit matches and the segment before
it is high, so a word that mismatches early stops charging at its first
mismatching bit, and no line is precharged and then discharged. Each cell has
14 transistors: 6T storage, a compare network in the pull-down of the stage
node X (one device gated by the stored bit over one gated by the search line,
for each polarity), the chain nMOS on the previous segment, the restore and
pull-up pMOS, and the reset nMOS. A control bit (`cb`) clears every segment
between searches, and a `cb`-gated word switch cuts the pull-ups of a word
while it does. An all-match replica row of 16 stages, drawn in the array,
and a slow first stage in `done_delay` that stands in for four more stages
time the capture of the match flags.

## Block diagram

```
          key[15:0]   sen            wl[15:0]   wdata[15:0] wen
              |        |                 |          |
        +-----v---+ +--v----------+ +----v----+ +---v---------+
 VDDP   |sl_driver| |timer column | |wl_driver| |write_driver |   switched periphery
        |   x16   | |sl_driver    | |   x16   | |    x16      |
        |  (iso)  | |timer_buffer | |         | |             |
        +----+----+ +--+-------+--+ +----+----+ +---+---------+
             | sl/slb  | tl    | sen_d   | wl       | bl/blb
        +----v---------v-------v---------v----------v--------+
 VDD    | pulkey_array (drawn): 16 words of 16 pfcam_cell     |--> match_sense x16 --> match_n[15:0]
        |   and the replica row of 16 pfcam_replica on tl     |--> done_sense --> done_delay --> done_n
        +-------------------------^---------------------------+
                                  | cb <-- cb_driver (VDD), held until sen_d is low <-- cb
 VDD --[header: weak + main pMOS]--> VDDP     pd_clamp: wl, sl, slb, tl, sen_d held low while iso
        +---------------------------------------------------+
        | pulkey_seq (SystemVerilog, sky130_fd_sc_hd)       |  clk rst_n search key write addr data pd
        +---------------------------------------------------+  --> match[15:0] hit index[3:0] valid late ready
```

## Getting started

Install the tools below yourself, on `PATH`; `.ci/run` installs only numpy,
scipy and pytest (by pip) and stops if a tool is missing.

| you need | called by |
|---|---|
| the SKY130 kit with `sky130A` and `sky130_fd_sc_hd`, under `$PDK_ROOT` (default `/opt/pdk`) | every step |
| xschem | `cells/cells.mk`: the cell netlists |
| Magic | `cells/layout.mk`: draws the array; the sign-off's DRC, LVS extraction and capacitance extraction |
| Netgen | the sign-off's LVS |
| KLayout | the sign-off's DRC; the flow's GDS |
| ngspice 45 with `d_cosim` (Icarus co-simulation) and KLU | every macro bench, `make sequencer`, the model bench |
| Icarus Verilog (`iverilog`, `vvp`) | the bench programs, `rtl/check_seq.sh`, the logic and model benches |
| Verilator | `rtl/check_seq.sh`: lint |
| Yosys with its built-in `read_slang` | `rtl/check_seq.sh` (so `make` too), the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts, whose `flow` folder is `$FLOW_HOME` (default `/opt/orfs/flow`) | `flow/run.sh`: the sign-off's flow bench |
| the sign-off command `signoff`, which this project requires | `make demo`, `make test` |
| Python 3.11 or later, GNU make, bash, git | the scripts and the build |
| numpy, scipy, pytest: `python3 -m pip install numpy scipy pytest` | the model bench, the script tests |
| matplotlib: `python3 -m pip install matplotlib` | `make datasheet` |

You also need a writable `$HOME`, where xschem keeps `.xschem` (`.ci/run`
makes a temporary one). Only a sign-off run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | builds everything and runs a few writes and searches at tt through the sequencer, printing the error count |
| `make test` | builds everything, tests the scripts and runs `signoff run` whole on `signoff/pulkey_array.toml` (the drawn array) and on `signoff/pulkey.toml` (the macro); this is what `.ci/run` calls |

A whole `make test` runs six simulations at once (`JOBS=6`), each holding
about 3.2 GB, so it needs about 20 GB of memory. It takes about 60 minutes on
8 cores (60 minutes in the CI run of c7432e1 on a clean clone). On a smaller
machine, lower `JOBS`: `make test JOBS=2` holds two runs, about 6.4 GB, and
takes longer, since the bench runs add up to about 272 minutes of one core
(CI run of c7432e1), besides the model, logic and flow commands and the
planted faults.
`make demo` is one run at tt. `python3 -m pytest -q tests` tests the scripts
alone in about two seconds.

The Pulkey datasheet, in `doc/`, gives the pins, the timing of a
write, a search and a wake-up, the operating conditions, the plots and the
other make targets.

## Files

| folder | what it holds |
|---|---|
| `cells/` | the leaf cells as xschem schematics, and the array's layout script |
| `spice/` | the SPICE levels above the cells: word, replica, array and macro |
| `rtl/` | the sequencer |
| `benches/` | the macro benches, their program and harness, and their generator |
| `model/` | the real-number model and its characterisation |
| `flow/` | the sequencer's OpenROAD flow and gate-level run |
| `reference/` | a NOR-matchline reference CAM of the same size, which the `energy` and `reference_search` benches compare with Pulkey's search energy and delay (see its README) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the failures and the plot scripts |
| `tests/` | the script tests, the sequencer tests and the planted faults |

The ternary macro is a first cut, not yet signed off: its cell and replica
stage (`cells/pfcam_ternary_cell.sch`, `cells/pfcam_ternary_replica.sch`),
its levels, its array drawn by the same layout script (`make ternary_layout`)
and two configurations, `signoff/pulkey_ternary_array.toml` and
`signoff/pulkey_ternary.toml`, which `make test` does not run yet. The
pending list gives what each has shown and what is missing.

## Results

The array is drawn, and every macro bench but the word bench simulates its
extraction (capacitance only) with the periphery on the schematic. The word
bench keeps the schematic word and replica, loaded with the extracted wire of
the drawn array. The logic rows run the sequencer around the real-number
model, and the flow rows time the routed sequencer at the flow's own corners.
A row that is missed stands with its figure, and `pending` marks a row on the
list of open items. The table is generated by `doc/plots/results_table.py`
(`make datasheet`) from the sign-off's `values.csv`.

<!-- results table: generated by doc/plots/results_table.py from the values of the CI run of c7432e1; edit the script or rerun it, not this table -->
| row | limit | figure | corners | netlist | run | status |
|---|---|---|---|---|---|---|
| array_errors | at most 0 | 0 | every corner | extracted array | CI run of c7432e1 | met |
| pattern_errors | at most 0 | 0 | every corner | extracted array, schematic periphery | CI run of c7432e1 | met |
| smoke_errors | at most 0 at tt | 0 | tt | extracted array, schematic periphery | CI run of c7432e1 | met |
| search_delay | at most 6 ns at ss_cold | 4 ns | ss_cold | extracted array, schematic periphery | CI run of c7432e1 | met |
| search_delay_worst (stretch) | at most 4 ns | 1.92 ns (ff_hot) to 4 ns (ss_cold) | every corner | extracted array, schematic periphery | CI run of c7432e1 | stretch, missed |
| search_energy | at most 3 pJ at tt | 4.16 pJ | tt | extracted array, schematic periphery | CI run of c7432e1 | missed, pending |
| retention_leakage | at most 6 uA at ff_hot | 0.524 uA | ff_hot | extracted array, schematic periphery | CI run of c7432e1 | met |
| wakeup_time | at most 50 ns | 22 ns (ff_hot) to 24.2 ns (ss_cold) | every corner | extracted array, schematic periphery | CI run of c7432e1 | met |
| wakeup_errors | at most 0 | 0 | every corner | extracted array, schematic periphery | CI run of c7432e1 | met |
| inrush_current (stretch) | at most 5 mA | 0.909 mA (ss_cold) to 2.24 mA (fs_hot) | every corner | extracted array, schematic periphery | CI run of c7432e1 | stretch, met |
| low_voltage_yield | at most 0 at ss_cold, 1.45 V, 30 samples | 0 in each of 30 samples | ss_cold at 1.45 V | schematic word and replica, extracted wire loads | CI run of c7432e1 | met |
| model_delay_error | at most 15% at tt | 1.65% | tt | model against the extracted array | CI run of c7432e1 | met |
| logic_failures | at most 0 | 0 | no corner | model (sequencer RTL around the real-number model) | CI run of c7432e1 | met |
| flow_setup_slack | at least 0 ns | 0 ns | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| flow_hold_slack | at least 0 ns | 0.22 ns | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| flow_violations | at most 0 | 0 | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| capture_errors (own) | at most 0 | 0 | every corner | extracted array, schematic periphery | CI run of c7432e1 | met |
| capture_margin (own) | at least 0.3 ns | 0.451 ns (ff_hot) to 0.93 ns (sf_cold) | every corner | extracted array, schematic periphery | CI run of c7432e1 | met |
| capture_margin_slow (own) | at least 0.8 ns at ss_cold, sf_cold | 0.925 ns (ss_cold) to 0.93 ns (sf_cold) | ss_cold, sf_cold | extracted array, schematic periphery | CI run of c7432e1 | met |
| macro_loop (own) | at most 6.5 ns | 5.57 ns (ff_hot) to 6.63 ns (ss_cold) | every corner | extracted array, schematic periphery | CI run of c7432e1 | missed, pending |
| flow_loop_slack (own) | at least 0 ns | 0.282 ns | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| flow_crossing_slack (own) | at least 0 ns | 0.664 ns | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| gate_late (own) | at most 0 | 0 | ss_n40C_1v60, ff_n40C_1v95 | routed netlist with its SDF, around the model | CI run of c7432e1 | met |
| gate_errors (own) | at most 0 | 0 | ss_n40C_1v60, ff_n40C_1v95 | routed netlist with its SDF, around the model | CI run of c7432e1 | met |
| gate_headroom_slow (own) | at least 1 ns | 1.1 ns | ss_n40C_1v60, ff_n40C_1v95 | routed netlist with its SDF, around the model | CI run of c7432e1 | met |
| key_sen_skew_flow (own) | at least 0 ns | 0.18 ns | ss_n40C_1v60, ff_n40C_1v95, ff_100C_1v95 | routed sequencer, extracted wires | CI run of c7432e1 | met |
| model_search_errors (own) | at most 0 at tt | 0 | tt | model against the extracted array | CI run of c7432e1 | met |
| energy_ratio_nor (stretch) | at most 0.5 at tt | 1.15 | tt | extracted array, schematic periphery; schematic NOR reference, wire scaled from the extracted array | CI run of c7432e1 | stretch, missed |
| reference_delay (own) | at most 4 ns at ss_cold | 0.879 ns | ss_cold | schematic NOR reference, wire scaled from the extracted array | CI run of c7432e1 | met |
| reference_errors (own) | at most 0 at ss_cold | 0 | ss_cold | schematic NOR reference, wire scaled from the extracted array | CI run of c7432e1 | met |
| reference_energy_errors (own) | at most 0 at tt | 0 | tt | schematic NOR reference, wire scaled from the extracted array | CI run of c7432e1 | met |
| cosim_* (own) | at most 0 | 0 in every co-simulated run | as each bench | extracted array, schematic periphery | CI run of c7432e1 | met |
<!-- end of the generated results table -->
