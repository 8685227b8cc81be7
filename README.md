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
        |   and the replica row of 20 pfcam_replica on tl     |--> match_sense --> done_delay --> done_n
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
| `make skew` | sweeps the key-to-`sen` skew at tt and ff_hot (design review case R4) |
| `make minutes` | lists the minutes of every bench run of the last sign-off, and their total |

## Using the sequencer

You hold a request (`search`, `write` or `pd`) with its operands until a
rising `clk` edge at which `ready` is high; that edge takes one request, by
priority write, then search, then power-down. A search's flags appear one
cycle later with `valid` high, so you can search every cycle. A write takes
two cycles. Power-down is left by dropping `pd`, and a waiting search is taken
at the second edge after that.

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

Every figure below is from a run of the schematic, with estimated wire
loads of 0.2 fF/um over a 6 um by 4 um cell. None is from an extracted layout,
because the array is not drawn yet. Most come from the CI sign-off run
(`.ci/run` on a clean clone of this version), whose
`build/signoff/pulkey/spec/table.md` holds every figure. The table names the
few that come from `signoff sim` design runs.

| row | limit | figure | corners | run |
|---|---|---|---|---|
| smoke_errors | 0 | 0 errors in 4 writes and 6 searches | tt | `smoke`, schematic, CI sign-off run |
| pattern_errors | 0 | 0 false and 0 missed matches in 16 writes and 28 searches | all five | `pattern`, schematic, CI sign-off run |
| search_delay | at most 6 ns at ss_cold | 2.90 ns | ss_cold | `search`, schematic, CI sign-off run |
| search_delay_worst (stretch) | at most 4 ns | 1.45 ns (ff_hot) to 2.90 ns (ss_cold) | all five | `search`, schematic, the same run |
| search_energy | at most 3 pJ at tt | 4.65 pJ, missed (pending); in a design run before the longer timer buffer, 4.54 pJ, of which 2.02 pJ went through the header and 2.52 pJ stayed on the always-on rail | tt | `energy`, schematic, CI sign-off run |
| retention_leakage | at most 6 uA at ff_hot | 0.31 uA, VDDP at 0.00 V | ff_hot | `retention`, schematic, CI sign-off run |
| wakeup_time | at most 50 ns | 21.4 to 22.8 ns (ss_cold) | all five | `wakeup`, schematic, CI sign-off run |
| wakeup_errors | 0 | 0 errors in 16 searches after wake-up | all five | `wakeup`, schematic, CI sign-off run |
| inrush_current (stretch) | at most 5 mA | 2.6 to 5.9 mA (ff_hot), missed at two corners | all five | `wakeup`, schematic, CI sign-off run |
| low_voltage_yield | 0 errors in 30 samples | 0 errors; `done_n` trails the match flag by 0.39 to 0.52 ns | ss_cold at 1.45 V | `word`, schematic, 30 mismatch samples, CI sign-off run |
| model_delay_error | at most 15% | not built yet (pending) | | |
| logic_failures | 0 | not built yet (pending) | | |
| flow rows | slack at least 0, no violation | not built yet (pending) | | |

The search delay is timed from the `sen` pin to the `match_n` pin of a word
that matches in all 16 bits, after a search for its complement, so every
compare node rises from 0 V. The energy is the macro supply over ten
back-to-back searches for stored keys, divided by ten. The wake-up bench
sleeps for only 60 ns, so VDDP starts from 0.03 V at ff_hot but from about
0.7 V at ss_cold.

The key-to-`sen` skew sweep of `make skew` (stored 0x0001, searched 0x0001
and 0x0000 twice) gave no false match from -0.3 to +0.3 ns at tt. At ff_hot
it gave two false matches at +0.3 ns with the first timer buffer, and none at
+0.2 and +0.3 ns after the buffer was lengthened.

Each macro run takes 3.6 GB. The whole CI run (`.ci/run` on a clean clone, 8 cores, five runs at once) took 46 minutes, over the 30-minute aim; its pattern runs took 23 minutes each. Run alone on one core, the smoke bench took
6 minutes; with four others running, a pattern run took 24 minutes, a
wake-up run 10 minutes and a search run 3 to 5 minutes. `make minutes` reads
each run's time from the logs of the last sign-off.

## Files

| path | contents |
|---|---|
| `cells/*.sch` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | the word, replica, array and macro levels, typed out by `spice/make_levels.py` |
| `rtl/pulkey_seq.sv` | the sequencer |
| `benches/` | ngspice decks, the bench program that drives the sequencer, and `make_benches.py`, which types out the regular parts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
