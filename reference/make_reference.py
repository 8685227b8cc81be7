#!/usr/bin/env python3
"""NOR reference generator.

Types out the NOR-matchline reference CAM's levels above nor_cell and its two
decks, with the wire of Pulkey's drawn array scaled to the reference cell's
pitch. Run from the project root after `make all` and
`signoff extract signoff/pulkey_array.toml pulkey_array`:

    python3 reference/make_reference.py [EXTRACTED_ARRAY]
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from make_benches import PRESETS  # noqa: E402

WORDS = 16
BITS = 16
HEADER = "{comment} {title}\n{comment} Written by reference/make_reference.py; edit the script, not this file.\n"
EXTRACTED = ROOT / "build/extracted/pulkey_array.spice"

# Pulkey's drawn cell (um), as cells/pulkey_array.tcl prints it
PULKEY_WIDTH = 4.00
PULKEY_HEIGHT = 5.93

# Rule distances (um) of Pulkey's layout script
CUT = 0.17               # licon and mcon
GATE_CUT = 0.055         # licon to gate
DIFF_CUT = 0.06          # diffusion past licon
UNCONTACTED_GAP = 0.33   # two gates on one diffusion with no contact between them
LEFT_EDGE = 0.15         # cell edge to the first diffusion
RIGHT_EDGE = 0.135       # last diffusion to the cell edge, half the diffusion spacing
GATE = 0.15
PULLDOWN_GATE = 0.18
M2_PITCH = 0.28
BITLINE_CLEARANCE = 0.7  # bitline to search line, as Pulkey keeps them
M1_RAIL = 0.23
M1_SPACE = 0.14
# Heights (um) kept from Pulkey's cell: the compare band up to the top of its level-B gate
# contacts, and the storage band from the bottom of its vdd rail to the cell's top
COMPARE_BAND = 1.61 + 0.17
STORAGE_BAND = PULKEY_HEIGHT - 2.98

# Cycle (ns): search lines low and precharge, then the key
CYCLE_NS = 10
FIRST_CYCLE_NS = 5
KEY_NS = 0.5
PRECHARGE_ON_NS = 1.0
PRECHARGE_OFF_NS = 4.0
LINES_ON_NS = 4.5
# Read each flag this long before the next cycle lowers the search lines
READ_BEFORE_NS = 0.2
# Stop looking for the precharge's falling flags this long after the precharge ends
EVALUATE_FROM_NS = LINES_ON_NS - 0.2

# Device sizes (um)
PRECHARGE_WIDTH = 0.42   # precharge pMOS, minimum: it restores the line within the precharge at ss_cold
# Sense inverter, minimum both: its trip point sits below mid supply, which costs delay that the
# reference has to spare at ss_cold, and a wider pMOS would only load the matchline
SENSE_P_WIDTH = 0.42
SENSE_N_WIDTH = 0.42
MINIMUM_WIDTH = 0.42
# Pulkey's cb_driver and its load: output stage 10/5 um, input stage 1.5/1.5 um, 355 fF on cb
CB_LOAD_FF = 355
CB_OUTPUT = (10.0, 5.0)
CB_INPUT = (1.5, 1.5)
# Gate load of one precharge pMOS, as the word bench takes 0.8 fF for a minimum gate
MINIMUM_GATE_FF = 0.8

# Keys of Pulkey's energy bench: an LCG seeded with 7 picks the stored word of each search
ENERGY_SEARCHES = 12
WARM_UP = 2


def cell_pitch():
    """The reference cell's width and height (um), estimated from the rule distances of its 10 devices."""
    # One compare strip: vss, slb gate, n1, d gate, the shared ml contact, db gate, n0, sl gate, vss
    strip = (LEFT_EDGE + DIFF_CUT + 3 * CUT + 4 * GATE + 2 * UNCONTACTED_GAP + 4 * GATE_CUT + DIFF_CUT + RIGHT_EDGE)
    # One storage row: bl, access, d, pull-down, vss, pull-down, db, access, blb
    storage = (LEFT_EDGE + DIFF_CUT + 5 * CUT + 2 * GATE + 2 * PULLDOWN_GATE + 8 * GATE_CUT + DIFF_CUT + RIGHT_EDGE)
    # Four m2 columns, the bitlines clear of the search lines
    columns = 0.2 + BITLINE_CLEARANCE + M2_PITCH + BITLINE_CLEARANCE + 0.2
    width = max(strip, storage, columns)
    # The matchline rail and the vdd rail replace the chain stage's pMOS and pu rail
    height = COMPARE_BAND + M1_SPACE + M1_RAIL + M1_SPACE + STORAGE_BAND
    return round(width, 2), round(height, 2), {"strip": strip, "storage": storage, "columns": columns}


def wire_per_pitch(netlist_text):
    """Wire capacitance (fF) of each reference line per cell pitch, from Pulkey's extracted array.

    A column (search line, bitline) spans 16 cells of Pulkey's height, and a
    matchline segment spans one cell's width. Each is scaled by length to the
    reference cell's pitch. The precharge line runs down the column of
    precharge pMOS beside the array and takes the search lines' wire per length.
    """
    width, height, _ = cell_pitch()
    loads = measure.wire_loads(netlist_text)
    column = height / PULKEY_HEIGHT
    per_pitch = {
        "sl": measure.mean_wire_load_ff(loads, r"sl\d+") / WORDS * column,
        "slb": measure.mean_wire_load_ff(loads, r"slb\d+") / WORDS * column,
        "bl": measure.mean_wire_load_ff(loads, r"bl\d+") / WORDS * column,
        "blb": measure.mean_wire_load_ff(loads, r"blb\d+") / WORDS * column,
        "ml": measure.mean_wire_load_ff(loads, r"xword\d+_seg\d+") * width / PULKEY_WIDTH,
    }
    per_pitch["precharge"] = (per_pitch["sl"] + per_pitch["slb"]) / 2
    return {name: round(value, 4) for name, value in per_pitch.items()}


def driver_widths(load_ff):
    """Precharge driver widths (um), Pulkey's cb_driver scaled by the ratio of the loads, 0.42 um at least."""
    scale = load_ff / CB_LOAD_FF

    def width(value):
        return max(MINIMUM_WIDTH, round(value * scale, 2))

    return {"input": (width(CB_INPUT[0]), width(CB_INPUT[1])), "output": (width(CB_OUTPUT[0]), width(CB_OUTPUT[1]))}


def device(name, drain, gate, source, body, model, width):
    """One kit device with junctions for a contacted diffusion of 0.29 um at each side."""
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L=0.15 W={width} nf=1 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def bus(name, count=BITS):
    return " ".join(f"{name}{i}" for i in range(count))


def macro(wires):
    """The reference macro: 16 words of nor_cell, search-line drivers, precharge, sense and wire."""
    precharge_load = WORDS * (wires["precharge"] + MINIMUM_GATE_FF * PRECHARGE_WIDTH / MINIMUM_WIDTH)
    widths = driver_widths(precharge_load)
    width, height, _ = cell_pitch()
    lines = [HEADER.format(comment="*", title="NOR reference macro"),
             f"* Reference cell {width} x {height} um against Pulkey's {PULKEY_WIDTH} x {PULKEY_HEIGHT} um; "
             "wire per cell pitch (fF): " + ", ".join(f"{name} {value}" for name, value in wires.items()),
             f"* Precharge line: {precharge_load:.1f} fF of wire and gates", ""]

    # Precharge driver
    lines += ["* Precharge driver: Pulkey's cb_driver scaled to the precharge line's load",
              ".subckt nor_precharge_driver in line vdd vss",
              device("xmap", "inb", "in", "vdd", "vdd", "pfet_01v8", widths["input"][0]),
              device("xman", "inb", "in", "vss", "vss", "nfet_01v8", widths["input"][1]),
              device("xmbp", "line", "inb", "vdd", "vdd", "pfet_01v8", widths["output"][0]),
              device("xmbn", "line", "inb", "vss", "vss", "nfet_01v8", widths["output"][1]),
              ".ends nor_precharge_driver", ""]

    # Sense
    lines += ["* Sense inverter: match_n falls only while the matchline stays high",
              ".subckt nor_sense ml match_n vdd vss",
              device("xmp", "match_n", "ml", "vdd", "vdd", "pfet_01v8", SENSE_P_WIDTH),
              device("xmn", "match_n", "ml", "vss", "vss", "nfet_01v8", SENSE_N_WIDTH),
              ".ends nor_sense", ""]

    # Word
    lines += ["* Word: 16 cells on one matchline with its precharge pMOS",
              f".subckt nor_word vdd vss ml precharge_line wl {bus('bl')} {bus('blb')} {bus('sl')} {bus('slb')}"]
    lines += [f"xcell{i} bl{i} blb{i} wl sl{i} slb{i} ml vdd vss nor_cell" for i in range(BITS)]
    lines += [device("xmpre", "ml", "precharge_line", "vdd", "vdd", "pfet_01v8", PRECHARGE_WIDTH),
              "* Add the matchline's wire of 16 cell widths; with no wire resistance, one capacitor stands for all",
              f"cwire_ml ml vss {BITS * wires['ml']:.3f}f",
              ".ends nor_word", ""]

    # Macro
    lines += ["* Macro: each supply feeds one part of the split",
              f".subckt nor_macro lines precharge array sense vss {bus('key')} lines_off precharge_n "
              f"{bus('match_n', WORDS)}",
              "* Search-line drivers, Pulkey's own; lines_off holds every line low"]
    lines += [f"xsl{i} key{i} lines_off sl{i} slb{i} lines vss sl_driver" for i in range(BITS)]
    lines += ["* Hold the bitlines low with idle write drivers, and the wordlines low, as through a search"]
    lines += [f"xwrite{i} vss vss bl{i} blb{i} lines vss write_driver" for i in range(BITS)]
    lines += ["* Precharge line and its driver",
              "xprecharge precharge_n precharge_line precharge vss nor_precharge_driver",
              "* Add each column's wire of 16 cell heights; with no wire resistance, one capacitor stands for all",
              f"cwire_precharge precharge_line vss {WORDS * wires['precharge']:.3f}f"]
    for i in range(BITS):
        lines += [f"cwire_sl{i} sl{i} vss {WORDS * wires['sl']:.3f}f", f"cwire_slb{i} slb{i} vss {WORDS * wires['slb']:.3f}f",
                  f"cwire_bl{i} bl{i} vss {WORDS * wires['bl']:.3f}f", f"cwire_blb{i} blb{i} vss {WORDS * wires['blb']:.3f}f"]
    lines.append("* Words and their sense")
    for w in range(WORDS):
        lines += [f"xword{w} array vss ml{w} precharge_line vss {bus('bl')} {bus('blb')} {bus('sl')} {bus('slb')} nor_word",
                  f"xsense{w} ml{w} match_n{w} sense vss nor_sense"]
    lines += [".ends nor_macro", ""]
    return "\n".join(lines)


def energy_keys():
    """Stored word index of each search of Pulkey's energy bench."""
    seed = 7
    picks = []
    for _ in range(ENERGY_SEARCHES):
        seed = (seed * 1103515245 + 12345) & 0xFFFFFFFF
        picks.append((seed >> 16) % WORDS)
    return picks


def pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def level(bit):
    return "{vdd}" if bit else "0"


def cycle_start(k):
    return FIRST_CYCLE_NS + k * CYCLE_NS


def harness(title, words, keys):
    """Supplies, pins through kit buffers, the macro, flag loads and the stored words."""
    lines = [title, "* Written by reference/make_reference.py; edit the script, not this file.", ".include nor_macro.spice", "",
             "* Supplies: one for each part of the split, and the pins' buffers and loads on vddl",
             "vlines lines 0 {vdd}", "vprecharge precharge 0 {vdd}", "varray array 0 {vdd}", "vsense sense 0 {vdd}",
             "vddl vddl 0 {vdd}"]
    # Drive each key as the search lines fall
    lines.append("* Keys, changed while lines_off holds every search line low")
    for i in range(BITS):
        points = [(0, level(keys[0] >> i & 1))]
        for k in range(1, len(keys)):
            time = cycle_start(k) + KEY_NS
            points += [(time, level(keys[k - 1] >> i & 1)), (time + 0.1, level(keys[k] >> i & 1))]
        lines += [f"vkey{i} p_key{i} 0 pwl({pwl(points)})",
                  f"xdrive_key{i} p_key{i} 0 0 vddl vddl key{i} sky130_fd_sc_hd__buf_2"]
    # Time the search lines and the precharge of every cycle
    lines_off = [(0, "{vdd}")]
    precharge_n = [(0, "{vdd}")]
    for k in range(len(keys)):
        start = cycle_start(k)
        lines_off += [(start + LINES_ON_NS, "{vdd}"), (start + LINES_ON_NS + 0.1, "0"),
                      (start + CYCLE_NS, "0"), (start + CYCLE_NS + 0.1, "{vdd}")]
        precharge_n += [(start + PRECHARGE_ON_NS, "{vdd}"), (start + PRECHARGE_ON_NS + 0.1, "0"),
                        (start + PRECHARGE_OFF_NS, "0"), (start + PRECHARGE_OFF_NS + 0.1, "{vdd}")]
    lines += ["* Lower every search line, precharge, then apply the key",
              f"vlines_off p_lines_off 0 pwl({pwl(lines_off)})",
              "xdrive_lines_off p_lines_off 0 0 vddl vddl lines_off sky130_fd_sc_hd__buf_2",
              f"vprecharge_n p_precharge_n 0 pwl({pwl(precharge_n)})",
              "xdrive_precharge_n p_precharge_n 0 0 vddl vddl precharge_n sky130_fd_sc_hd__buf_2",
              "* Macro, every flag loaded with a kit buffer",
              f"xref lines precharge array sense 0 {bus('key')} lines_off precharge_n {bus('match_n', WORDS)} nor_macro"]
    lines += [f"xload{w} match_n{w} 0 0 vddl vddl l_match_n{w} sky130_fd_sc_hd__buf_1" for w in range(WORDS)]
    # Store the words
    lines.append("* Stored words, and the pins at their starting levels")
    for w, value in enumerate(words):
        nodes = [f"v(xref.xword{w}.xcell{i}.d)={level(value >> i & 1)} v(xref.xword{w}.xcell{i}.db)={level(1 - (value >> i & 1))}"
                 for i in range(BITS)]
        lines.append(f"* word {w}: {value:04X}")
        lines += [".ic " + " ".join(nodes[i:i + 4]) for i in range(0, BITS, 4)]
    lines.append(".ic v(lines_off)={vdd} v(precharge_n)={vdd} v(xref.precharge_line)={vdd}")
    return lines


def flag_checks(words, keys, cycles):
    """Count wrong flags read at the end of each cycle's evaluation."""
    lines = ["* Read every flag before the next cycle lowers the search lines"]
    wrong = []
    for k in cycles:
        at = cycle_start(k) + CYCLE_NS - READ_BEFORE_NS
        for w, value in enumerate(words):
            lines.append(f".meas tran flag{k}_{w} find v(match_n{w}) at={at:g}n")
            wrong.append(f"(flag{k}_{w} {'>' if value == keys[k] else '<'} vdd/2 ? 1 : 0)")
    # Sum the wrong flags in groups, as ngspice limits the length of one expression
    groups = []
    for start in range(0, len(wrong), WORDS):
        name = f"wrong{start // WORDS}"
        lines.append(f".meas tran {name} param='{' + '.join(wrong[start:start + WORDS])}'")
        groups.append(name)
    lines.append(f".meas tran errors param='{' + '.join(groups)}'")
    return lines


def nested(function, names):
    value = names[0]
    for name in names[1:]:
        value = f"{function}({value}, {name})"
    return value


def energy_deck():
    words = PRESETS["random"]
    picks = energy_keys()
    keys = [words[pick] for pick in picks] + [words[picks[-1]]]
    start, stop = cycle_start(WARM_UP), cycle_start(ENERGY_SEARCHES)
    lines = harness("NOR reference search energy: two warm-up searches, then ten searches for the stored keys of "
                    "Pulkey's energy bench", words, keys)
    lines += ["", f".tran 20p {stop + 2}n 0 50p uic",
              f"* Integrate each supply over the ten searches from {start} ns, each from its search lines' fall",
              "* to the end of its evaluation"]
    parts = {"search_lines": "vlines", "precharge": "vprecharge", "matchlines": "varray", "sense": "vsense"}
    for name, source in parts.items():
        lines += [f".meas tran {name}_charge integ i({source}) from={start}n to={stop}n",
                  f".meas tran {name}_pj param='-{name}_charge*vdd/{ENERGY_SEARCHES - WARM_UP}*1e12'"]
    lines.append(f".meas tran energy_pj param='{' + '.join(f'{name}_pj' for name in parts)}'")
    # Watch the matching word's line through each evaluation, for leakage and charge sharing
    lowest = []
    for k in range(WARM_UP, ENERGY_SEARCHES):
        begin = cycle_start(k) + LINES_ON_NS
        lines.append(f".meas tran hold{k} min v(xref.ml{picks[k]}) from={begin:g}n to={cycle_start(k) + CYCLE_NS:g}n")
        lowest.append(f"hold{k}")
    lines.append(f".meas tran match_line_min_v param='{nested('min', lowest)}'")
    lines += flag_checks(words, keys, range(ENERGY_SEARCHES))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# Search bench: word 0 of the scattered preset, its complement first, then a full match and single mismatches
SEARCH_WORD = 0
SEARCH_NAMES = ["complement", "match", "first_bit", "last_bit"]


def search_deck():
    words = PRESETS["scattered"]
    stored = words[SEARCH_WORD]
    keys = [stored ^ 0xFFFF, stored, stored ^ 0x0001, stored ^ 0x8000]
    assert all(keys.count(word) <= 1 for word in words) and not {keys[2], keys[3]} & set(words)
    stop = cycle_start(len(keys)) + 1
    lines = harness("NOR reference search: complement, a full match of word 0, then single mismatches at its first "
                    "and last bit", words, keys + [keys[-1]])
    lines += ["", f".tran 20p {stop}n 0 50p uic"]
    # Time every flag that must rise, from lines_off falling at the search-line drivers' input
    delays = []
    for k in range(1, len(keys)):
        start = cycle_start(k)
        lines.append(f"* {SEARCH_NAMES[k]}: key {keys[k]:04X}")
        lines.append(f".meas tran t_on{k} when v(lines_off)='vdd/2' fall=1 td={start + EVALUATE_FROM_NS:g}n")
        flags = []
        for w, value in enumerate(words):
            if value == keys[k]:
                lines.append(f".meas tran peak{k}_{w} max v(match_n{w}) from={start + LINES_ON_NS:g}n "
                             f"to={start + CYCLE_NS - READ_BEFORE_NS:g}n")
                continue
            lines.append(f".meas tran t_flag{k}_{w} when v(match_n{w})='vdd/2' rise=1 td={start + EVALUATE_FROM_NS:g}n")
            flags.append(f"t_flag{k}_{w}")
        lines += [f".meas tran last{k} param='{nested('max', flags)}'",
                  f".meas tran delay_{SEARCH_NAMES[k]}_ns param='(last{k} - t_on{k})*1e9'",
                  f".meas tran slow_word{k}_ns param='(t_flag{k}_{SEARCH_WORD} - t_on{k})*1e9'"
                  if keys[k] != stored else f".meas tran match_peak{k}_v param='peak{k}_{SEARCH_WORD}'"]
        delays.append(f"delay_{SEARCH_NAMES[k]}_ns")
    lines.append(f".meas tran delay_ns param='{nested('max', delays)}'")
    # Check that the precharge restored every line before the key
    restored = []
    for k in range(1, len(keys)):
        at = cycle_start(k) + LINES_ON_NS
        for w in range(WORDS):
            lines.append(f".meas tran restored{k}_{w} find v(xref.ml{w}) at={at:g}n")
            restored.append(f"restored{k}_{w}")
    lines.append(f".meas tran precharge_min_v param='{nested('min', restored)}'")
    lines += flag_checks(words, keys, range(len(keys)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def outputs(netlist_text):
    """Each generated file's text, by its path under reference/."""
    wires = wire_per_pitch(netlist_text)
    return {"nor_macro.spice": macro(wires), "energy.sp": energy_deck(), "search.sp": search_deck()}


# Write each part
if __name__ == "__main__":
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else EXTRACTED
    if not source.is_file():
        sys.exit(f"make_reference: no extracted array at {source}; run "
                 "signoff extract signoff/pulkey_array.toml pulkey_array")
    width, height, parts = cell_pitch()
    print(f"make_reference: cell {width} x {height} um (strip {parts['strip']:.3f}, storage {parts['storage']:.3f}, "
          f"columns {parts['columns']:.3f} um wide)")
    here = Path(__file__).parent
    for name, text in outputs(source.read_text()).items():
        (here / name).write_text(text)
        print(f"make_reference: wrote reference/{name}")
