#!/usr/bin/env python3
"""Type out the regular parts of the benches."""

import random
from pathlib import Path

WORDS = 16
BITS = 16
HEADER = "{comment} {title}\n{comment} Written by benches/make_benches.py; edit the script, not this file.\n"


def scattered(w):
    """Unique words with bits spread over the whole key."""
    return (0x9E37 * (w + 1) ^ (w << 11)) & 0xFFFF


def random_unique(seed=2026):
    """Unique words drawn with a fixed seed, the specification's random unique data."""
    return random.Random(seed).sample(range(1 << BITS), WORDS)


PRESETS = {
    "zero": [0x0000] * WORDS,
    "scattered": [scattered(w) for w in range(WORDS)],
    "random": random_unique(),
    "skew": [0x0001] + [0xF000 | w for w in range(1, WORDS)],
}


def drawn_net(path):
    """The name of an inner net of the array in its flat extraction, where x1.n becomes x1_n."""
    return path.replace(".", "_")


def initial_conditions(name, words, instance="xmacro.xarray"):
    lines = [HEADER.format(comment="*", title=f"Preset contents: {name}")]
    for w, value in enumerate(words):
        nodes = []
        for i in range(BITS):
            bit = value >> i & 1
            cell = f"{instance}.{drawn_net(f'xword{w}.xcell{i}')}"
            nodes.append(f"v({cell}_d)={{{bit}*vdd}} v({cell}_db)={{{1 - bit}*vdd}}")
        lines.append(f"* word {w}: {value:04X}")
        lines += [".ic " + " ".join(nodes[i:i + 4]) for i in range(0, BITS, 4)]
    return "\n".join(lines) + "\n"


def program_table():
    """One packed parameter a preset, word 0 in the lowest 16 bits."""
    lines = [HEADER.format(comment="//", title="Preset contents")]
    for name, words in PRESETS.items():
        packed = "".join(f"{value:04X}" for value in reversed(words))
        lines.append(f"localparam logic [{WORDS * BITS - 1}:0] PRESET_{name.upper()} = {WORDS * BITS}'h{packed};")
    return "\n".join(lines) + "\n"


def bus(name, count=BITS, reverse=False):
    order = range(count - 1, -1, -1) if reverse else range(count)
    return " ".join(f"{name}{i}" for i in order)


def harness(skewed=False):
    """The macro with its program: bridges, kit buffers as pin drivers, and kit buffers as output loads.

    Skewed, the keys and sen pass digital delays that stand for routing between the sequencer and the pins.
    """
    driven = [*(f"key{i}" for i in range(BITS)), "sen", "cb", *(f"wl{w}" for w in range(WORDS)),
              *(f"wdata{i}" for i in range(BITS)), "wen", "hdr_weak_n", "hdr_main_n", "iso"]
    # Send the pins that rest high as their complements, so each starts at its reset level
    resting_high = {"cb": "cb_n", "hdr_weak_n": "hdr_weak", "hdr_main_n": "hdr_main", "iso": "iso_n"}
    sent = {name: resting_high.get(name, name) for name in driven}
    program_out = (f"{bus('d_key', reverse=True)} d_sen d_{sent['cb']} {bus('d_wl', WORDS, True)} "
                   f"{bus('d_wdata', reverse=True)} d_wen d_{sent['hdr_weak_n']} d_{sent['hdr_main_n']} d_{sent['iso']} "
                   "d_clk d_valid d_hit")
    program_in = f"{bus('d_match_n', WORDS, True)} d_done_n"
    lines = [HEADER.format(comment="*", title="Pulkey bench harness"),
             "* Supplies: the macro alone on vdd, the program's drivers and loads on vddl",
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
             "* Program with the sequencer, in Icarus; vectors are listed MSB first",
             f"aprogram [{program_in}] [{program_out}] null program",
             "* Convert the program's outputs"]
    bridged = [f"d_{sent[name]}" for name in driven]
    if skewed:
        delayed = [*(f"key{i}" for i in range(BITS)), "sen"]
        lines += ["* Delay the keys by key_lead, then the keys or sen by the skew parameter, 10 ps at the least",
                  *(f"adelay_{name} d_{name} s_{name} {'sen' if name == 'sen' else 'key'}_delay" for name in delayed),
                  ".model key_delay d_buffer rise_delay={10p + key_lead + max(skew, 0)} "
                  "fall_delay={10p + key_lead + max(skew, 0)}",
                  ".model sen_delay d_buffer rise_delay={10p + max(-skew, 0)} fall_delay={10p + max(-skew, 0)}"]
        bridged = [f"s_{name}" if name in delayed else f"d_{sent[name]}" for name in driven]
    lines += [f"adac [{' '.join(bridged)} d_clk d_valid d_hit] "
             f"[{' '.join('p_' + sent[name] for name in driven)} clk valid hit] output_bridge",
             ".model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
             "* Drive every pin through a kit buffer on the logic supply, or a kit inverter where it rests high"]
    lines += [f"xdrive_{name} p_{sent[name]} 0 0 vddl vddl {name} "
              f"sky130_fd_sc_hd__{'inv_2' if name in resting_high else 'buf_2'}" for name in driven]
    lines += ["* Macro",
              f"xmacro {bus('key')} sen cb {bus('wl', WORDS)} {bus('wdata')} wen hdr_weak_n hdr_main_n iso "
              f"{bus('match_n', WORDS)} done_n vdd 0 pulkey_macro",
              "* Load every flag with a kit buffer, and read it back"]
    lines += ["* Start the pins at their reset levels: power-down, header off, segments in reset",
              ".ic v(hdr_weak_n)={vdd} v(hdr_main_n)={vdd} v(iso)={vdd} v(cb)={vdd}"]
    flags = [*(f"match_n{w}" for w in range(WORDS)), "done_n"]
    lines += [f"xload_{name} {name} 0 0 vddl vddl l_{name} sky130_fd_sc_hd__buf_1" for name in flags]
    lines += [f"aadc [{' '.join('l_' + name for name in flags)}] [{' '.join('d_' + name for name in flags)}] input_bridge",
              ".model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"]
    return "\n".join(lines) + "\n"


def supply_charge(name, devices, start, stop):
    """Sum the drain charge of the pMOS devices that feed a block from its supply, as one measure."""
    terms = []
    lines = []
    for k, device in enumerate(devices):
        lines.append(f".meas tran {name}_q{k} integ @{device}[id] from={start}n to={stop}n")
        terms.append(f"{name}_q{k}")
    lines.append(f".meas tran {name}_charge param='{' + '.join(terms)}'")
    return lines


def energy_probes(start=39.9, stop=144.9, searches=10):
    """Split the energy bench's supply charge by block, and watch each word's pull-up rail.

    The window opens as clk falls before the third search, where the sequencer loads its key onto the
    search lines, and closes after the twelfth search's reset, so it holds ten key loads and ten resets.
    The two searches before it warm the search lines, the isob nodes and the chain up from power-down.
    """
    def pfet(path, model="pfet_01v8"):
        return f"m.xmacro.{path}.msky130_fd_pr__{model}"
    timer = [pfet(f"xtimer.{d}") for d in ("xmip", "xmbp1", "xmbp2", "xmsp")]
    buffer = [pfet(f"xtimer_buffer.{d}") for d in ("xmap", "xmd1p", "xmgp1", "xmgp2", "xmbp")]
    cb = [pfet(f"xcb.{d}") for d in ("xmhp", "xmap1", "xmap2", "xmbp")]
    sense = ([pfet(f"xsense{w}.xmp", "pfet_01v8_hvt") for w in range(WORDS)] + [pfet("xsense_done.xmp")]
             + [pfet(f"xdone_delay.{d}") for d in ("xmap", "xmbp")])
    header = [pfet(f"xheader.{d}", "pfet_01v8_hvt") for d in ("xmw", "xmm")]
    lines = [HEADER.format(comment="*", title="Pulkey energy probes"),
             f".save i(vdd) {' '.join(f'@{d}[id]' for d in timer + buffer + cb + sense + header)}",
             f".save {' '.join(f'v({rail})' for rail, _ in pull_up_rails())}"]
    lines.append("* Integrate the macro supply over the search cycles")
    lines.append(f".meas tran charge integ i(vdd) from={start}n to={stop}n")
    # Count a pMOS's drain current positive as it sources charge; the supply's own current is negative
    for name, devices in (("header", header), ("timer", timer), ("buffer", buffer), ("cb", cb), ("sense", sense)):
        lines += supply_charge(name, devices, start, stop)
    scale = f"vdd/{searches}*1e12"
    lines += [f".meas tran energy_pj param='-charge*{scale}'",
              f".meas tran periphery_pj param='header_charge*{scale}'",
              f".meas tran timer_pj param='timer_charge*{scale}'",
              f".meas tran timer_buffer_pj param='buffer_charge*{scale}'",
              ".meas tran search_lines_pj param='periphery_pj - timer_pj - timer_buffer_pj'",
              f".meas tran cb_driver_pj param='cb_charge*{scale}'",
              f".meas tran sense_pj param='sense_charge*{scale}'",
              ".meas tran array_pj param='energy_pj - periphery_pj - cb_driver_pj - sense_pj'"]
    lines.append("* Lowest pull-up rail of any word and of the replica")
    for rail, name in pull_up_rails():
        lines.append(f".meas tran {name} min v({rail}) from={start}n to={stop}n")
    words = [name for _, name in pull_up_rails()][:-1]
    lowest = words[0]
    for name in words[1:]:
        lowest = f"min({lowest}, {name})"
    lines += [f".meas tran word_pu_min_v param='{lowest}'",
              ".meas tran replica_pu_min_v param='pu_replica'"]
    return "\n".join(lines) + "\n"


def pull_up_rails():
    """Each word's pull-up rail and the replica's, with a measure name."""
    rails = [(f"xmacro.xarray.{drawn_net(f'xword{w}.pu')}", f"pu_word{w}") for w in range(WORDS)]
    return rails + [(f"xmacro.xarray.{drawn_net('xreplica.pu')}", "pu_replica")]


# Word bench: stored word, then each search with whether it must match
WORD_STORED = 0xA5A5
WORD_SEARCHES = [0x5A5A, 0xA5A5, 0xA5A4, 0x0000, 0xFFFF, 0xA5A5, 0x25A5]
WORD_CYCLE_NS = 20
WORD_EVALUATE_NS = 15
# Load the word with the rest of the drawn array: each net's extracted wire from the array's extraction
# at 32cba40 (sl0 18.6 fF, head 25.3 fF) and with the 16-stage replica row (cb 157.7 fF, tl 12.7 fF, against
# 160.6 fF and 15.9 fF with 20 stages), plus the gates of the other words with
# each gate's charge from the kit's model at tt, as the model bench's gate deck gives it (compare 0.48 fF,
# reset 0.53 fF, word switch 1.10 fF, chain head 1.49 fF). The word's own pu and segment wires are not added.
COLUMN_LOAD_FF = round(18.6 + 15 * 0.48, 1)
CB_LOAD_FF = round(157.7 + 15 * (16 * 0.53 + 1.10), 1)
HEAD_LOAD_FF = round(25.3 + 16 * 1.49, 1)
TIMER_LINE_LOAD_FF = 12.7
# Read each capture this long before the next search starts
CAPTURE_READ_NS = 1


def pwl(times_levels):
    return " ".join(f"{time:g}n {level}" for time, level in times_levels)


def edges(levels, start=5, cycle=WORD_CYCLE_NS, offset=0, edge=0.1):
    """A PWL that takes each level at the start of its cycle (plus an offset)."""
    points = [(0, "0")]
    previous = 0
    for k, level in enumerate(levels):
        time = start + k * cycle + offset
        points += [(time, f"{{{previous}*vdd}}"), (time + edge, f"{{{level}*vdd}}")]
        previous = level
    return pwl(points)


def word_periphery(replica, replica_cell, word):
    """The word bench's timer column, segment reset, replica, senses and capture flop around the word's lines."""
    return ["* Timer column on the " + replica + " row, and the chain-head buffer",
            "xtimer sen 0 tl vddp 0 timer_driver",
            "xtimer_buffer tl sen sen_d vddp 0 timer_buffer",
            f"cload_tl tl 0 {TIMER_LINE_LOAD_FF}f", f"cload_head sen_d 0 {HEAD_LOAD_FF}f",
            "* Segment reset, with the other words' reset gates as a load",
            "xcb cb sen_d cbi vdd 0 cb_driver", f"cload_cb cbi 0 {CB_LOAD_FF}f",
            *word,
            f"xreplica tl cbi sen_d replica_done vdd 0 {replica_cell}",
            "xsense match match_n vdd 0 match_sense",
            "xsense_done replica_done done_sense vdd 0 done_sense",
            "xdone_delay done_sense done_n vdd 0 done_delay",
            "xload_match match_n 0 0 vddl vddl l_match sky130_fd_sc_hd__buf_1",
            "* Capture the flag in a kit flop clocked by the inverted done_n, as the sequencer does",
            "xstrobe done_n 0 0 vddl vddl strobe sky130_fd_sc_hd__inv_1",
            "xcapture strobe match_n 0 0 vddl vddl captured sky130_fd_sc_hd__dfxtp_1"]


def word_harness():
    lines = [HEADER.format(comment="*", title="Pulkey word bench harness"),
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
             "* Periphery rail through the header, both stages on",
             "xheader 0 0 vdd vddp header"]
    # Drive the keys and controls through kit buffers
    for i in range(BITS):
        levels = [key >> i & 1 for key in WORD_SEARCHES]
        lines.append(f"vkey{i} p_key{i} 0 pwl({edges(levels)})")
        lines.append(f"xdrive_key{i} p_key{i} 0 0 vddl vddl key{i} sky130_fd_sc_hd__buf_2")
    cycles = len(WORD_SEARCHES)
    sen = [(0, "0")]
    cb = [(0, "{vdd}")]
    for k in range(cycles):
        start = 5 + k * WORD_CYCLE_NS
        stop = start + WORD_EVALUATE_NS
        sen += [(start, "0"), (start + 0.1, "{vdd}"), (stop, "{vdd}"), (stop + 0.1, "0")]
        cb += [(start, "{vdd}"), (start + 0.1, "0"), (stop, "0"), (stop + 0.1, "{vdd}")]
    lines += [f"vsen p_sen 0 pwl({pwl(sen)})", "xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2",
              f"vcb p_cb 0 pwl({pwl(cb)})", "xdrive_cb p_cb 0 0 vddl vddl cb sky130_fd_sc_hd__buf_2"]
    lines.append("* Search-line drivers, with the rest of each column as a load")
    for i in range(BITS):
        lines += [f"xsl{i} key{i} 0 sl{i} slb{i} vddp 0 sl_driver",
                  f"cload_sl{i} sl{i} 0 {COLUMN_LOAD_FF}f", f"cload_slb{i} slb{i} 0 {COLUMN_LOAD_FF}f"]
    lines += word_periphery("replica", "pulkey_replica",
                            ["* Word, replica and sense; the bitlines rest low as the idle write drivers hold them",
                             f"xword {' '.join(['0'] * 32)} {bus('sl')} {bus('slb')} 0 cbi sen_d match vdd 0 pulkey_word"])
    lines.append("* Stored word")
    nodes = [f"v(xword.xcell{i}.d)={{{WORD_STORED >> i & 1}*vdd}} v(xword.xcell{i}.db)={{{1 - (WORD_STORED >> i & 1)}*vdd}}"
             for i in range(BITS)]
    lines += [".ic " + " ".join(nodes[i:i + 4]) for i in range(0, BITS, 4)]
    # Judge each search by the flop's output after the falling done_n
    lines.append(f".tran 50p {5 + cycles * WORD_CYCLE_NS}n 0 50p")
    hits = 0
    wrong, margins = [], []
    for k, key in enumerate(WORD_SEARCHES, 1):
        deadline = 5 + (k - 1) * WORD_CYCLE_NS + WORD_EVALUATE_NS
        lines += [f".meas tran t_done{k} when v(done_n)='vdd/2' fall={k}",
                  f".meas tran flag{k} find v(captured) at={deadline + WORD_CYCLE_NS - WORD_EVALUATE_NS - CAPTURE_READ_NS}n"]
        late = f"(t_done{k} > {deadline}n ? 1 : 0)"
        if key == WORD_STORED:
            hits += 1
            lines += [f".meas tran t_match{hits} when v(match_n)='vdd/2' fall={hits}"]
            margins.append(f"(t_done{k} - t_match{hits})")
            wrong.append(f"(flag{k} > vdd/2 ? 1 : 0) + {late}")
        else:
            wrong.append(f"(flag{k} < vdd/2 ? 1 : 0) + {late}")
    smallest = margins[0]
    for margin in margins[1:]:
        smallest = f"min({smallest}, {margin})"
    lines += [f".meas tran errors param='{' + '.join(wrong)}'",
              f".meas tran margin_ns param='{smallest}*1e9'"]
    return "\n".join(lines) + "\n"


# Ternary word bench: each slot is a write of a (one, zero) pair of words, or a search of a key under a mask
# (a masked bit drives both sl and slb high), with whether it must match. The word starts all either, where
# every stage's n0 loads X, so a search under an all-masked key also loads s with it; a search for an
# unmasked key leaves that stage one compare path of the two.
EITHER = (0xFFFF, 0xFFFF)
TERNARY_STORED = EITHER
TERNARY_SLOTS = [
    ("search", 0x0000, 0xFFFF, True),
    ("search", 0x0000, 0x0000, True),
    ("search", 0x0000, 0xFFFF, True),
    ("search", 0xFFFF, 0x0000, True),
    ("search", 0x0000, 0xFFFF, True),
    # Write 0x123X: data 0x1230 with its low nibble either, in one wordline pulse
    ("write", 0x1230 | 0x000F, ~0x1230 & 0xFFFF | 0x000F),
    ("search", 0x1235, 0x0000, True),
    ("search", 0x1220, 0x0000, False),
    ("search", 0x9230, 0x0000, False),
    ("search", 0x0000, 0xFFFF, True),
    # Retire the word by bit 15: (0,0) matches no key, not even a masked one
    ("write", 0x1230 | 0x000F, ~0x1230 & 0x7FFF | 0x000F),
    ("search", 0x0000, 0xFFFF, False),
    ("search", 0x1230, 0x0000, False),
]
# Keep the slots short, since 30 samples of this bench run at 1.45 V: done_n falls about 6.5 ns after sen
TERNARY_CYCLE_NS = 16
TERNARY_EVALUATE_NS = 11
# Wordline and bitline loads of the ternary array, which is not drawn yet: the binary array's extracted
# column wire with 15 other junctions at a compare gate's charge, and the row at 0.2 fF/um over its 68.8 um
BITLINE_LOAD_FF = COLUMN_LOAD_FF
WORDLINE_LOAD_FF = round(68.8 * 0.2, 1)


def ternary_word_harness():
    lines = [HEADER.format(comment="*", title="Pulkey ternary word bench harness"),
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
             "* Periphery rail through the header, both stages on",
             "xheader 0 0 vdd vddp header"]
    searches = [slot for slot in TERNARY_SLOTS if slot[0] == "search"]
    writes = [slot for slot in TERNARY_SLOTS if slot[0] == "write"]
    # Drive each bit's sl half (key or mask) and slb half (key and not mask) through kit buffers
    for i in range(BITS):
        high = [(slot[1] | slot[2]) >> i & 1 if slot[0] == "search" else 0 for slot in TERNARY_SLOTS]
        low = [(slot[1] & ~slot[2]) >> i & 1 if slot[0] == "search" else 1 for slot in TERNARY_SLOTS]
        lines += [f"vkey_sl{i} p_key_sl{i} 0 pwl({edges(high, cycle=TERNARY_CYCLE_NS)})",
                  f"xdrive_key_sl{i} p_key_sl{i} 0 0 vddl vddl key_sl{i} sky130_fd_sc_hd__buf_2",
                  f"vkey_slb{i} p_key_slb{i} 0 pwl({edges(low, cycle=TERNARY_CYCLE_NS)})",
                  f"xdrive_key_slb{i} p_key_slb{i} 0 0 vddl vddl key_slb{i} sky130_fd_sc_hd__buf_2"]
    # Raise sen and drop cb in each search slot; a write slot stays in reset
    sen = [(0, "0")]
    cb = [(0, "{vdd}")]
    for k, slot in enumerate(TERNARY_SLOTS):
        if slot[0] != "search":
            continue
        start = 5 + k * TERNARY_CYCLE_NS
        stop = start + TERNARY_EVALUATE_NS
        sen += [(start, "0"), (start + 0.1, "{vdd}"), (stop, "{vdd}"), (stop + 0.1, "0")]
        cb += [(start, "{vdd}"), (start + 0.1, "0"), (stop, "0"), (stop + 0.1, "{vdd}")]
    lines += [f"vsen p_sen 0 pwl({pwl(sen)})", "xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2",
              f"vcb p_cb 0 pwl({pwl(cb)})", "xdrive_cb p_cb 0 0 vddl vddl cb sky130_fd_sc_hd__buf_2"]
    # Drive the bitlines a whole slot and raise the wordline in its middle, as the sequencer's two-cycle write does
    wen = [(0, "0")]
    wordline = [(0, "0")]
    for k, slot in enumerate(TERNARY_SLOTS):
        if slot[0] != "write":
            continue
        start = 5 + k * TERNARY_CYCLE_NS
        wen += [(start, "0"), (start + 0.1, "{vdd}"), (start + TERNARY_CYCLE_NS - 1, "{vdd}"),
                (start + TERNARY_CYCLE_NS - 0.9, "0")]
        wordline += [(start + 5, "0"), (start + 5.1, "{vdd}"), (start + 10, "{vdd}"), (start + 10.1, "0")]
    lines += [f"vwen p_wen 0 pwl({pwl(wen)})", "xdrive_wen p_wen 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2",
              f"vwl p_wl 0 pwl({pwl(wordline)})", "xdrive_wl p_wl 0 0 vddl vddl wl sky130_fd_sc_hd__buf_2"]
    for i in range(BITS):
        one = [slot[1] >> i & 1 if slot[0] == "write" else 0 for slot in TERNARY_SLOTS]
        zero = [slot[2] >> i & 1 if slot[0] == "write" else 0 for slot in TERNARY_SLOTS]
        lines += [f"vwdata{i} p_wdata{i} 0 pwl({edges(one, cycle=TERNARY_CYCLE_NS)})",
                  f"xdrive_wdata{i} p_wdata{i} 0 0 vddl vddl wdata{i} sky130_fd_sc_hd__buf_2",
                  f"vwzero{i} p_wzero{i} 0 pwl({edges(zero, cycle=TERNARY_CYCLE_NS)})",
                  f"xdrive_wzero{i} p_wzero{i} 0 0 vddl vddl wzero{i} sky130_fd_sc_hd__buf_2"]
    lines.append("* Wordline driver and the write drivers of both pairs, with the rest of each line as a load")
    lines += ["xwl wl wli vddp 0 wl_driver", f"cload_wl wli 0 {WORDLINE_LOAD_FF}f"]
    for i in range(BITS):
        lines += [f"xwrite{i} wdata{i} wen bl{i} blb{i} vddp 0 write_driver",
                  f"xwrite_zero{i} wzero{i} wen blzero{i} blbzero{i} vddp 0 write_driver"]
        lines += [f"cload_{line}{i} {line}{i} 0 {BITLINE_LOAD_FF}f" for line in ("bl", "blb", "blzero", "blbzero")]
    lines += ["* Search lines of a masked key: until the driver has a mask pin, sl comes from one copy of",
              "* sl_driver with its key high and slb from a second with its key low. Each copy's other line",
              "* carries a column's load, so both copies drive and load as today's driver does."]
    for i in range(BITS):
        lines += [f"xsl{i} key_sl{i} 0 sl{i} spare_slb{i} vddp 0 sl_driver",
                  f"xslb{i} key_slb{i} 0 spare_sl{i} slb{i} vddp 0 sl_driver",
                  *(f"cload_{line}{i} {line}{i} 0 {COLUMN_LOAD_FF}f" for line in ("sl", "slb", "spare_sl", "spare_slb"))]
    lines += word_periphery("ternary replica", "pulkey_ternary_replica",
                            ["* Word, ternary replica and sense",
                             "* Supplies first: ngspice reads a node past the 100th of an instance line as a parameter "
                             "where it can",
                             f"xword vdd 0 {bus('bl')} {bus('blb')} {bus('blzero')} {bus('blbzero')} {bus('sl')} "
                             f"{bus('slb')} wli cbi sen_d match pulkey_ternary_word"])
    lines.append("* Stored word, all either")
    one, zero = TERNARY_STORED
    nodes = []
    for i in range(BITS):
        for name, bit in (("one", one >> i & 1), ("zero", zero >> i & 1)):
            nodes.append(f"v(xword.xcell{i}.{name})={{{bit}*vdd}} v(xword.xcell{i}.{name}b)={{{1 - bit}*vdd}}")
    lines += [".ic " + " ".join(nodes[i:i + 4]) for i in range(0, len(nodes), 4)]
    lines.append(f".tran 50p {5 + len(TERNARY_SLOTS) * TERNARY_CYCLE_NS}n 0 50p")
    # Judge each search by the flop's output after the falling done_n, and time each hit's margin
    search, hits = 0, 0
    wrong, margins = [], {}
    for k, slot in enumerate(TERNARY_SLOTS):
        if slot[0] != "search":
            continue
        _, key, mask, expected = slot
        search += 1
        deadline = 5 + k * TERNARY_CYCLE_NS + TERNARY_EVALUATE_NS
        lines += [f"* search {search}: key {key:04X} mask {mask:04X}, {'match' if expected else 'mismatch'}",
                  f".meas tran t_done{search} when v(done_n)='vdd/2' fall={search}",
                  f".meas tran flag{search} find v(captured) at={deadline + TERNARY_CYCLE_NS - TERNARY_EVALUATE_NS - CAPTURE_READ_NS}n"]
        late = f"(t_done{search} > {deadline}n ? 1 : 0)"
        if expected:
            hits += 1
            lines.append(f".meas tran t_match{hits} when v(match_n)='vdd/2' fall={hits}")
            kind = "masked" if mask == 0xFFFF else "partly_masked" if mask else "unmasked"
            data = "either" if sum(1 for s in TERNARY_SLOTS[:k] if s[0] == "write") == 0 else "written"
            margins.setdefault(f"{data}_{kind}", []).append(f"(t_done{search} - t_match{hits})")
            wrong.append(f"(flag{search} > vdd/2 ? 1 : 0) + {late}")
        else:
            wrong.append(f"(flag{search} < vdd/2 ? 1 : 0) + {late}")
    lines.append(f".meas tran errors param='{' + '.join(wrong)}'")
    every = []
    for name, terms in margins.items():
        lines.append(f".meas tran margin_{name}_ns param='{least(terms)}*1e9'")
        every.append(f"margin_{name}_ns")
    lines.append(f".meas tran margin_ns param='{least(every)}'")
    return "\n".join(lines) + "\n"


def least(terms):
    smallest = terms[0]
    for term in terms[1:]:
        smallest = f"min({smallest}, {term})"
    return smallest


# Write each part
if __name__ == "__main__":
    here = Path(__file__).parent
    for name, words in PRESETS.items():
        assert len(set(words)) == WORDS or name == "zero", name
        (here / f"preset_{name}.spice").write_text(initial_conditions(name, words))
        print(f"wrote benches/preset_{name}.spice")
    (here / "presets.svh").write_text(program_table())
    print("wrote benches/presets.svh")
    (here / "harness.spice").write_text(harness())
    print("wrote benches/harness.spice")
    (here / "harness_skewed.spice").write_text(harness(skewed=True).replace("bench harness", "bench harness with skew"))
    print("wrote benches/harness_skewed.spice")
    (here / "energy_probes.spice").write_text(energy_probes())
    print("wrote benches/energy_probes.spice")
    (here / "word_harness.spice").write_text(word_harness())
    print("wrote benches/word_harness.spice")
    (here / "ternary_word_harness.spice").write_text(ternary_word_harness())
    print("wrote benches/ternary_word_harness.spice")
