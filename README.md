# Pulkey

Pulkey is a 16-word by 16-bit binary content-addressable memory (CAM) hard
macro on SKY130 (sky130A, 1.8 V devices), with the SystemVerilog sequencer
that runs it. A search compares a 16-bit key with all 16 stored words in one
10 ns clock cycle and returns a match flag for each word. A power-down mode
switches the periphery off and keeps the stored words.

The matchline is precharge-free. Each bit drives its own segment of the
word's matchline to the rail only when the bit matches and the segment before
it is high, so a word that mismatches early stops charging at its first
mismatching bit, and no line is precharged and then discharged. A control bit
(`cb`) clears every segment between searches, and a `cb`-gated word switch
cuts the pull-ups of a word while it does. An all-match replica word of 20
stages times the capture of the match flags.

## Block diagram

```
          key[15:0]   sen            wl[15:0]   wdata[15:0] wen
              |        |                 |          |
        +-----v---+ +--v----------+ +----v----+ +---v---------+
 VDDP   |sl_driver| |timer column | |wl_driver| |write_driver |   switched periphery
        |   x16   | |sl_driver    | |   x16   | |    x16      |
        |         | |timer_buffer | |         | |             |
        +----+----+ +--+-------+--+ +----+----+ +---+---------+
             | sl/slb  | tl    | sen_d   | wl       | bl/blb
        +----v---------v-------v---------v----------v--------+
 VDD    | pulkey_array: 16 pulkey_word of 16 pfcam_cell       |--> match_sense x16 --> match_n[15:0]
        | pulkey_replica: 20 pfcam_replica, M fed from tl     |--> match_sense     --> done_n
        +-------------------------^---------------------------+
                                  | cb <-- cb_driver (VDD) <-- cb
 VDD --[header: weak + main pMOS]--> VDDP     pd_clamp: wl, sl, slb, tl, sen_d held low while iso
        +---------------------------------------------------+
        | pulkey_seq (SystemVerilog, sky130_fd_sc_hd)       |  clk rst_n search key write addr data pd
        +---------------------------------------------------+  --> match[15:0] hit valid late ready
```

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice 45 with its
Icarus co-simulation (`d_cosim`), Icarus Verilog, Verilator, Yosys, Python 3
and the sign-off command `signoff`, which this project requires. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | builds everything and runs a few writes and searches at tt through the sequencer, printing the error count |
| `make test` | builds everything and runs `signoff run signoff/pulkey.toml` whole; this is what `.ci/run` calls |
| `make skew` | sweeps the key-to-`sen` skew at tt and ff_hot (design review case R4) |

## Results

RESULTS_TABLE

## Files

| path | contents |
|---|---|
| `cells/*.sch` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | the word, replica, array and macro levels, typed out by `spice/make_levels.py` |
| `rtl/pulkey_seq.sv` | the sequencer |
| `benches/` | ngspice decks, the bench program that drives the sequencer, and `make_benches.py`, which types out the regular parts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
