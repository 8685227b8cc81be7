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
while it does. An all-match replica row of 20 stages, drawn in the array,
times the capture of the match flags.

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
        |   and the replica row of 20 pfcam_replica on tl     |--> done_sense --> done_delay --> done_n
        +-------------------------^---------------------------+
                                  | cb <-- cb_driver (VDD), held until sen_d is low <-- cb
 VDD --[header: weak + main pMOS]--> VDDP     pd_clamp: wl, sl, slb, tl, sen_d held low while iso
        +---------------------------------------------------+
        | pulkey_seq (SystemVerilog, sky130_fd_sc_hd)       |  clk rst_n search key write addr data pd
        +---------------------------------------------------+  --> match[15:0] hit valid late ready
```

![The drawn array](doc/array_layout.png)

The drawn array (`make layout`, from `cells/pulkey_array.tcl`; the picture is
made by `doc/plot_layout.py`) is 84.3 um by 99.7 um. A cell is 4.00 um by
5.93 um, rows are mirrored in pairs that share the `cb` wire on met3 and the
substrate taps, the word switches sit at the left end, and the replica row
lies below the words.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, xschem, Magic, Netgen, KLayout,
ngspice 45 with its Icarus co-simulation (`d_cosim`), Icarus Verilog,
Verilator, Yosys, Python 3 and the sign-off command `signoff`, which this
project requires. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | builds everything and runs a few writes and searches at tt through the sequencer, printing the error count |
| `make test` | builds everything and runs `signoff run` whole on `signoff/pulkey_array.toml` (the drawn array: DRC, LVS and its search at every corner) and on `signoff/pulkey.toml` (the macro); this is what `.ci/run` calls |
| `make` | builds the cell netlists, the layout, the sequencer and the bench programs |
| `make layout` | draws the array into `build/layout/pulkey_array.gds` and writes its LVS schematic |
| `make logic` | runs the sequencer testbench and the reset test around the real-number model in Icarus, printing `failures = N` |
| `make skew` | sweeps the key-to-`sen` skew at tt and ff_hot (design review case R4) |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd (`flow/run.sh`, two threads, results under `build/flow`) and times the routed result at ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5% derate |
| `make minutes` | lists the minutes of every bench run of the last sign-off, and their total |

## Using the sequencer

You hold a request (`search`, `write` or `pd`) with its operands until a
rising `clk` edge at which `ready` is high; that edge takes one request, by
priority write, then search, then power-down. A search's flags appear one
cycle later with `valid` high, so you can search every cycle. A write takes
two cycles. While a search is outstanding, `ready` is high for a search alone,
so a write or power-down that follows a search is taken one cycle after the
search's flags are loaded. Power-down is left by dropping `pd`, and a waiting
search is taken at the second edge after that.

The sequencer samples the macro's `done_n` in one place. A search taken while
the last one is still running waits in a key slot, and it is launched at the
first edge at which `done_n` has fallen and risen again; the late search's
flags then come with `late`.

Reset puts the macro in power-down: `iso` high, both header stages off and
`cb` high. If `pd` is low after reset, the macro wakes through the staged
sequence (weak header stage at the first edge, main stage at the second) and
`ready` rises for the third edge, so VDDP is never charged through the main
stage at once.

| port | direction | meaning |
|---|---|---|
| `clk`, `rst_n` | in | 10 ns clock, asynchronous reset (low) |
| `search`, `key[15:0]` | in | search request and key |
| `write`, `addr[3:0]`, `data[15:0]` | in | write request, word address and data |
| `pd` | in | power-down request, held high while asleep |
| `match[15:0]`, `hit` | out | match flags of the last search, and their OR |
| `valid` | out | high for the cycle whose flags belong to a search |
| `late` | out | the replica finished after the clock edge; the flags come a cycle later, with `valid` |
| `ready` | out | a request present now is taken at the next edge |

The macro's own pins (`key`, `sen`, `cb`, `wl`, `wdata`, `wen`, `hdr_weak_n`,
`hdr_main_n`, `iso`, `match_n`, `done_n`) are driven and read by the
sequencer; `spice/pulkey_macro.spice` lists them in order.

## Results

The array is drawn, and every macro bench but the word bench simulates its
extraction (capacitance only) with the periphery on the schematic. The word
bench keeps the schematic word and replica, loaded with the extracted wire
of the drawn array. Every figure below comes from the CI sign-off run
(`.ci/run` on a clean clone of commit 7b177d5, 8 cores), whose
`build/signoff/pulkey/spec/table.md` and `build/signoff/pulkey_array/spec/table.md`
hold every figure, unless the row names a design run.

| row | limit | figure | corners | netlist and run |
|---|---|---|---|---|
| array_errors | 0 | 0 false and 0 missed matches in 12 searches over three stored words | all five | extracted array, `array` bench of `pulkey_array.toml` |
| smoke_errors | 0 | 0 errors in 4 writes and 6 searches | tt | extracted array, `smoke` |
| pattern_errors | 0 | 0 false and 0 missed matches at every corner | all five | extracted array, `pattern` |
| search_delay | at most 6 ns at ss_cold | 4.03 ns | ss_cold | extracted array, `search` |
| search_delay_worst (stretch) | at most 4 ns | 1.93 ns (ff_hot) to 4.03 ns (ss_cold), missed at ss_cold | all five | extracted array, `search` |
| search_energy | at most 3 pJ at tt | 4.25 pJ, missed (pending after three attempts) | tt | extracted array, `energy` |
| retention_leakage | at most 6 uA at ff_hot | 0.53 uA, VDDP at 0.18 V | ff_hot | extracted array, `retention` |
| wakeup_time | at most 50 ns | 22.1 to 24.3 ns | all five | extracted array, `wakeup` |
| wakeup_errors | 0 | 0 at every corner | all five | extracted array, `wakeup` |
| inrush_current (stretch) | at most 5 mA | 0.91 to 2.26 mA | all five | extracted array, `wakeup` |
| low_voltage_yield | 0 errors in 30 samples | 0 errors; `done_n` trails the flag by at least 0.96 ns | ss_cold at 1.45 V | schematic word with extracted loads, `word`, 30 mismatch samples |
| capture_errors (own) | 0 | 0 | all five | extracted array, `search` |
| capture_margin (own) | at least 0.3 ns, 0.8 ns at ss_cold and sf_cold | 0.44 ns (ff_hot) to 0.90 ns (ss_cold), 0.87 ns at sf_cold | all five | extracted array, `search` |
| macro_loop (own) | at most 6.5 ns | 3.19 ns (ff_hot) to 6.33 ns (ss_cold), 5.76 ns at sf_cold | all five | extracted array, `search` |
| cosim_* (own) | 0 | 0 `d_cosim` messages in every co-simulated run | as each bench | extracted array, every co-simulated bench |
| model_delay_error | at most 15% | not built yet (pending) | | |
| logic_failures | 0 | 0 failures in the sequencer testbench and the reset test (CI run of 08ccd3a) | tt | sequencer around the real-number model with hand-set tt parameters, `logic` |
| flow_setup_slack | at least 0 | -1.79 ns (ss_n40C_1v60), -0.43 ns (fast corners), missed (pending) | flow corners | routed sequencer, `flow` (CI run of 08ccd3a) |
| flow_hold_slack | at least 0 | 0.22 ns (ff_n40C_1v95) | flow corners | routed sequencer, `flow` (CI run of 08ccd3a) |
| flow_violations | 0 | 0 DRC, 0 antenna, 0 unrouted nets | | routed sequencer, `flow` (CI run of 08ccd3a) |
| key_sen_skew_flow (own) | at least 0 | -1.07 ns (ss_n40C_1v60), missed (pending) | flow corners | routed sequencer, `flow` (CI run of 08ccd3a) |

The search delay is timed from the `sen` pin to the `match_n` pin of a word
that matches in all 16 bits, after a search for its complement. The capture
margin is the time by which `done_n` trails that flag at the pins, and a kit
`sky130_fd_sc_hd__dfxtp_1` clocked by the inverted `done_n` captures the
flag (`capture_errors`). The loop is timed from the `sen` pin rising to
`done_n` rising again after the reset. The energy is the macro supply over
ten back-to-back searches for stored keys, divided by ten, and the bench
splits it by block: search lines 1.14 pJ, timer 0.18 pJ, timer buffer 0.30 pJ, cb driver 1.25 pJ, sense 0.06 pJ, array 1.31 pJ, lowest pull-up rail 0.95 V (word) and 0.78 V (replica). The wake-up figure is the longer of two
wakes, one out of reset and one after 60 ns of power-down.

The key-to-`sen` skew sweep of `make skew` at ff_hot (stored 0x0001, searched
0x0001 and 0x0000 twice, on the extracted array, a design run) gave no false
match from -0.3 to +0.3 ns.

Every co-simulated run is also held to the project's own `cosim_*` rows: a
check after the run counts the messages of ngspice's `d_cosim` model that
mean a lost or shifted logic event, and none may appear (Design failures,
Lost step in the co-simulation at sf_cold). Every figure above comes from
runs with 0 such messages.

Each macro run holds about 3.1 GB, so at most six run at once. The CI run
took 62 minutes, over the 30-minute aim: the five pattern runs on the
extracted array take about 30 minutes each, the wake-up runs 16, the energy
run 12, and the macro's runs add up to 286 minutes of one core (`make
minutes`), so a 2-core machine needs about 2.4 hours.

## Files

| path | contents |
|---|---|
| `cells/*.sch` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `cells/pulkey_array.tcl` | the layout of the array, its cell and its replica row, as one Magic Tcl script |
| `cells/cells.mk`, `cells/layout.mk` | the rules that netlist the cells, draw the layout and join the array's LVS schematic |
| `spice/` | the word, replica, array and macro levels, typed out by `spice/make_levels.py` |
| `rtl/pulkey_seq.sv` | the sequencer |
| `model/pulkey_model.sv` | the real-number model of the macro; its parameters are in `model/pulkey_model_params.svh` |
| `flow/` | the OpenROAD flow script, its configuration and constraints, and the timing of the routed sequencer |
| `benches/` | ngspice decks, the bench program that drives the sequencer, and `make_benches.py` and `make_array_bench.py`, which type out the regular parts |
| `signoff/` | the two sign-off configurations (`pulkey.toml` for the macro, `pulkey_array.toml` for the drawn array), the locked limits and the pending list |
| `doc/` | the design review table, the design failures met, and the layout picture with the script that makes it |
| `tests/` | the sequencer's co-simulation check, its testbench and reset test around the model (`tests/logic/run.sh`), and the planted faults |
