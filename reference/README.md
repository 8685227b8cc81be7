# NOR-matchline reference CAM

The reference is a conventional NOR-matchline CAM of Pulkey's size (16 words
of 16 bits) on the same kit. You use it to compare Pulkey's search energy with
the usual way of searching, in one run on the same words and keys. It is not a
product block, and nothing of Pulkey's macro uses it.

Every matchline is precharged while all search lines are low, so no cell has a
path to ground during the precharge. The key is then applied, and every word
that mismatches in one bit or more discharges its matchline through the
mismatching cells. With unique words, all matchlines but one fall every search
and are precharged again in the next.

## Design

Each cell, `nor_cell` (`reference/nor_cell.sch`), has Pulkey's 6T storage and
the usual compare pull-down of four nMOS: the stored bit over `slb`, and the
stored complement over `sl`, each pair in series from the matchline to ground.
The stored-bit devices sit at the matchline, so their inner nodes precharge
with it, and a matching word never shares charge with them. Each word adds a
precharge pMOS and a sense inverter. The search lines come from Pulkey's own
`sl_driver`, whose `iso` input, here the pin `lines_off`, holds both lines of
every bit low. The precharge line has a driver of its own, Pulkey's
`cb_driver` scaled by the ratio of the two lines' loads.

| device | size (um) | reason |
|---|---|---|
| storage (6 devices) | as `pfcam_cell` | the same storage as Pulkey |
| compare, stored bit and complement | 0.42 / 0.15, standard Vt | minimum; one pair meets the delay with room to spare |
| compare, `sl` and `slb` | 0.42 / 0.15, standard Vt | minimum; the gate is the cell's whole load on its search line |
| precharge pMOS | 0.42 / 0.15 | minimum; it restores a line fully within the 3 ns precharge at ss_cold |
| sense inverter | 0.42 / 0.42 | minimum; its low trip point costs delay that the reference has to spare |
| precharge driver | input 0.42 / 0.42, output 0.82 / 0.42 | `cb_driver` (1.5 / 1.5 and 10 / 5 for 355 fF) scaled to 29.2 fF, 0.42 at least |

No keeper is fitted. A matching line floats for 5.5 ns at most, and the
energy run prints its lowest level (`reference_match_line_min_v`), which shows
that leakage does not need one at tt.

## Pins and timing

| pin | use |
|---|---|
| `key0` to `key15` | key bits, into the search-line drivers |
| `lines_off` | high holds every search line low; its fall starts the search |
| `precharge_n` | low precharges every matchline through the precharge driver |
| `match_n0` to `match_n15` | low for a matching word |
| `lines`, `precharge`, `array`, `sense` | supplies of the four parts of the energy split |

Each 10 ns cycle lowers the search lines, precharges, and then evaluates:

| time in the cycle | event |
|---|---|
| 0 ns | `lines_off` rises, and every search line falls |
| 0.5 ns | the key pins change |
| 1.0 to 4.0 ns | `precharge_n` is low |
| 4.5 ns | `lines_off` falls, and the key reaches the search lines |
| 4.5 to 10 ns | mismatching words discharge; the flags are read at 9.8 ns |

## Cell pitch and wire

The cell is not drawn. Its pitch, 2.40 x 5.24 um against Pulkey's
4.00 x 5.93 um, is estimated with the rule distances of Pulkey's layout
script (`cells/pulkey_array.tcl`). The width is the largest of the compare
strip (vss, four gates with two uncontacted gaps of 0.33 um and the shared
matchline contact, vss: 2.395 um), the storage row (five contacts and four
gates: 2.355 um) and the four m2 columns with the bitlines 0.7 um from the
search lines (2.08 um). The height keeps Pulkey's compare band up to its
level-B gate contacts (1.78 um) and its storage band from the vdd rail up
(2.95 um), and puts a matchline rail and a vdd rail (0.23 um each, 0.14 um
apart) where Pulkey has its restore and chain pMOS and its `pu` rail.
`reference/make_reference.py` prints the three widths.

The wire of each line is Pulkey's extracted wire per length at the
reference's pitch. The columns take the mean of Pulkey's 16 like nets over its
16 cell heights, and the matchline takes the mean of Pulkey's matchline
segments, one cell wide each. The precharge line runs down the word ends and
takes the search lines' wire per length. Coupling capacitors count in full,
as if the other net were still. With no wire resistance in the extraction,
one capacitor per line stands for the distributed wire.

| line | wire per reference cell (fF) | per line (fF) |
|---|---|---|
| `sl`, `slb` | 1.040, 1.007 | 16.6, 16.1 |
| `bl`, `blb` | 1.008, 0.942 | 16.1, 15.1 |
| matchline | 0.367 | 5.9 |
| precharge line | 1.024 | 16.4 |

Pulkey's drawn `pu` rail, which like a NOR matchline runs the whole word on
m1, has 1.07 fF per Pulkey cell against a segment's 0.61 fF. The segment is
taken, which gives the reference the lighter matchline.

## Running it

Build with `make all`, which netlists the cell into
`build/reference/nor_cell.spice`. The netlists above the cell and both decks
are written by the generator from Pulkey's extracted array:

    signoff extract signoff/pulkey_array.toml pulkey_array
    python3 reference/make_reference.py

Run the generator again whenever the array's layout changes. The benches fail
when the extraction that the sign-off simulates no longer gives the files that
are committed.

| bench | corner | what it runs | figures |
|---|---|---|---|
| `energy` | tt | Pulkey's energy deck (`benches/energy.sp`) and `reference/energy.sp`, side by side | every figure of Pulkey's deck (`energy_pj` and its split) and `cosim_faults`, then `reference_energy_pj`, the reference's split, `reference_errors` and `ratio` |
| `reference_search` | ss_cold | `reference/search.sp` | `reference_delay_ns`, `reference_errors`, `reference_precharge_min_v` |

    signoff sim signoff/pulkey.toml energy --corner tt --out build/energy
    signoff sim signoff/pulkey.toml reference_search --corner ss_cold --out build/reference_search

The `energy` bench is Pulkey's own energy bench: the sign-off's
`search_energy` row reads its `energy_pj`, so Pulkey's deck runs once and
both energies come from the same run. Each deck runs on one ngspice thread,
so for the reference's few minutes the bench takes two cores; it holds
Pulkey's macro run of about 3.2 GB and takes as long as Pulkey's deck alone.
A command bench takes one corner's models a run, so the search at ss_cold is
a bench of its own.

Both decks store their words with `.ic`. The energy deck takes Pulkey's
random unique words and the same twelve keys as Pulkey's energy bench (an LCG
seeded with 7 picks each stored word). Its window holds the ten searches after
two warm-up searches, one search every 10 ns, each from its search lines' fall
to the end of its evaluation. The search deck takes the scattered words of
Pulkey's search bench. It searches the complement of word 0, then word 0, then
word 0 with its first bit and with its last bit changed. A search's delay runs
from `lines_off` falling at the search-line drivers to the last flag that must
rise, and `reference_delay_ns` is the worst of the last three searches.

## Results

The search energies come from the `energy` bench at tt, and the delay from
the `reference_search` bench at ss_cold, both in the CI run of c7432e1.

| figure | Pulkey | NOR reference |
|---|---|---|
| search energy at tt | 4.158 pJ | 3.613 pJ |
| search lines | 0.991 pJ | 2.172 pJ |
| timer column and its buffer | 0.429 pJ | none |
| `cb` or precharge line, with its driver | 1.348 pJ | 0.089 pJ |
| array: segments, or matchlines and cells | 1.317 pJ | 1.229 pJ |
| sense | 0.073 pJ | 0.122 pJ |
| wrong flags in the energy run | 0 | 0 |
| search delay at ss_cold | 4.002 ns | 0.879 ns |

Pulkey's search energy is 1.15 times the reference's, so the stretch row
`energy_ratio_nor` (at most 0.5) is missed. The reference's search lines cost
most, because every line pair falls and one line rises again in every search,
where Pulkey's lines switch only for the key bits that change. Pulkey's `cb`
line, its timer column and its firing stages cost more than the reference's
precharge line and the 15 matchlines that fall in each search.

At ss_cold the reference's search takes 0.552 ns for the full match (the last
mismatching word) and 0.879 ns and 0.872 ns for single mismatches at the first
and last bit, with no wrong flag. Every matchline stands at 1.628 V or more
when the key arrives. In the energy run the matching word's line falls no lower
than 1.792 V at tt.
