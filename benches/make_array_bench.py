#!/usr/bin/env python3
"""Write the drawn array's search bench, benches/array.sp.

The extracted pulkey_array is driven through 16 sl_driver cells, its chain
head through the timer column (an sl_driver on sen, then timer_buffer), and
read through 16 match_sense cells, its replica through done_sense and
done_delay as in the macro. Stored words come from .ic on the storage
nodes. Run from the project root after `make cells`:
    python3 benches/make_array_bench.py

With --ternary it writes benches/ternary_array.sp for the extracted
pulkey_ternary_array instead: entries of one, zero, either and never bits,
searched exactly, with masked key bits (sl and slb both high), and with a
single mismatch at the first and at the last unmasked bit. Each search line
has a driver of its own there, so that a masked bit drives both lines high.
Run it after `make cells ternary_layout`, since it reads the array's ports
from the LVS schematic:
    python3 benches/make_array_bench.py --ternary
"""

import argparse
import re
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD_NS = 16.0
START_NS = 5.0
EDGE_NS = 0.1
# Drop sen 1 ns before cb rises, so that the head is low before the reset;
# a search may take 12 ns, room for the slow corners
SEN_HIGH_NS = 12.0
CB_LOW_NS = 13.0
# Searched stored words: each is searched as its complement, exactly, then with bit 0 and bit 15 flipped
SEARCHED = (3, 8, 13)
TIMER_LOAD_FF = 20
ROOT = Path(__file__).resolve().parent.parent
ALL = (1 << BITS) - 1

# Ternary entries and searches
# Entries searched exactly, with a single mismatch at the first and the last unmasked bit, after their complement
TERNARY_SEARCHED = (3, 8, 13)
# Entries searched with masked bits: exactly, then with a mismatch at the first and the last unmasked bit
TERNARY_MASKED = (13,)
# Mask bits 0 and 15 too, so that the first and last unmasked bits are inner ones
TERNARY_KEY_MASK = 0x8421 | 0x0100
# Make word 0 all either, word 15 all never, word 5 entry 8 with one never bit, word 10 entry 3 with two more
# either bits and word 12 entry 13 with its masked bits flipped
ALL_EITHER = 0
ALL_NEVER = 15
NEVER_COPY = (5, 8, 6)
EITHER_COPY = (10, 3, 0x1004)
MASKED_COPY = (12, 13)


def stored(w):
    """Unique words with bits spread over the whole key."""
    return (0x9E37 * (w + 1) ^ (w << 11)) & 0xFFFF


def searches():
    """The keys in order: complement, exact, bit 0 flipped, bit 15 flipped, for each searched word."""
    keys = []
    for w in SEARCHED:
        word = stored(w)
        keys += [word ^ 0xFFFF, word, word ^ 0x0001, word ^ 0x8000]
    return keys


def ternary_entry(w):
    """A ternary entry as (one, zero) bit masks: one (1,0), zero (0,1), either (1,1), never (0,0)."""
    if w == ALL_EITHER:
        return ALL, ALL
    if w == ALL_NEVER:
        return 0, 0
    if w == NEVER_COPY[0]:
        one, zero = ternary_entry(NEVER_COPY[1])
        bit = 1 << NEVER_COPY[2]
        return one & ~bit, zero & ~bit
    if w == EITHER_COPY[0]:
        one, zero = ternary_entry(EITHER_COPY[1])
        return one | EITHER_COPY[2], zero | EITHER_COPY[2]
    if w == MASKED_COPY[0]:
        one, zero = ternary_entry(MASKED_COPY[1])
        flip = TERNARY_KEY_MASK & (one ^ zero)
        return one ^ flip, zero ^ flip
    # Spread a few either bits over the rest
    value = stored(w)
    either = (0x0101 << (w % 8)) | (0x0010 << (w % 5))
    return value | either, (~value & ALL) | either


def ternary_match(entry, key, mask):
    """Whether an entry matches a key whose mask bits drive sl and slb both high."""
    one, zero = entry
    sl = key | mask
    slb = (~key & ALL) | mask
    return (one & sl) | (zero & slb) == ALL


def ternary_searches():
    """The searches in order as (key, mask, what)."""
    found = []
    for w in TERNARY_SEARCHED:
        one, zero = ternary_entry(w)
        care = one ^ zero
        # Take either bits as ones, which the entry matches either way
        key = one
        first = care & -care
        last = 1 << (care.bit_length() - 1)
        found += [(~key & ALL, 0, f"entry {w} complement"), (key, 0, f"entry {w} exact"),
                  (key ^ first, 0, f"entry {w} first bit wrong"), (key ^ last, 0, f"entry {w} last bit wrong")]
    for w in TERNARY_MASKED:
        one, zero = ternary_entry(w)
        care = (one ^ zero) & ~TERNARY_KEY_MASK
        key = one & ~TERNARY_KEY_MASK
        first = care & -care
        last = 1 << (care.bit_length() - 1)
        found += [(key, TERNARY_KEY_MASK, f"entry {w} masked"),
                  (key ^ first, TERNARY_KEY_MASK, f"entry {w} masked, first unmasked bit wrong"),
                  (key ^ last, TERNARY_KEY_MASK, f"entry {w} masked, last unmasked bit wrong")]
    found.append((0, ALL, "every bit masked"))
    return found


def ternary_text(one, zero):
    """An entry as text, bit 15 first: 1, 0, x (either), n (never)."""
    return "".join("n10x"[((one >> i) & 1) + 2 * ((zero >> i) & 1)] for i in reversed(range(BITS)))


def key_text(key, mask):
    """A key as text, bit 15 first, x for a masked bit."""
    return "".join("x" if (mask >> i) & 1 else str((key >> i) & 1) for i in reversed(range(BITS)))


def ports(cell):
    """The port list of a netlisted cell."""
    text = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"(?m)^\.subckt {cell} (.*)$", text)
    if not match:
        raise SystemExit(f"error: no .subckt {cell} in build/cells/{cell}.spice; run make cells")
    return match[1].split()


def instance(name, cell, nets):
    """One instance line, with the cell's ports taken from its netlist; iso is tied low."""
    nets = dict(nets, iso="0")
    order = ports(cell)
    missing = [port for port in order if port not in nets]
    if missing:
        raise SystemExit(f"error: {cell} has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def pwl(levels, name):
    """A PWL source that steps between 0 and vdd at each search's start."""
    points = [f"0n {{{levels[0]}*vdd}}"]
    for k, level in enumerate(levels[1:]):
        t = START_NS + k * PERIOD_NS
        points.append(f"{t:g}n {{{levels[k]}*vdd}} {t + EDGE_NS:g}n {{{level}*vdd}}")
    return f"v{name} p_{name} 0 pwl({' '.join(points)})"


def pulses(rise_ns, fall_ns, count, name, idle):
    """A PWL source for sen or cb: one pulse each search, at idle level between them."""
    low, high = ("0", "{vdd}") if idle == 0 else ("{vdd}", "0")
    points = [f"0n {low}"]
    for k in range(count):
        t0 = START_NS + k * PERIOD_NS
        points.append(f"{t0 + rise_ns:g}n {low} {t0 + rise_ns + EDGE_NS:g}n {high}")
        points.append(f"{t0 + fall_ns:g}n {high} {t0 + fall_ns + EDGE_NS:g}n {low}")
    return f"v{name} p_{name} 0 pwl({' '.join(points)})"


def array_ports():
    """The ternary array's ports, from its LVS schematic."""
    path = ROOT / "build" / "spice" / "pulkey_ternary_array.spice"
    if not path.exists():
        raise SystemExit(f"error: no {path.relative_to(ROOT)}; run make ternary_layout")
    text = path.read_text()
    match = re.search(r"(?m)^\.subckt pulkey_ternary_array (.*)$", text)
    if not match:
        raise SystemExit(f"error: no .subckt pulkey_ternary_array in {path.relative_to(ROOT)}")
    # Check the instance names that the .ic lines probe
    for name in ("xword0", "xcell0"):
        if not re.search(rf"(?m)^{name} ", text):
            raise SystemExit(f"error: no instance {name} in {path.relative_to(ROOT)}; the .ic lines probe it")
    return match[1].split()


def ternary_array_line():
    """The ternary array's instance: idle bitlines and wordlines low, by port name."""
    nets = {"vdd": "supply", "vss": "0", "cb": "cb", "head": "head", "tl": "tl", "done": "done"}
    nets.update({f"sl{i}": f"sl{i}" for i in range(BITS)})
    nets.update({f"slb{i}": f"slb{i}" for i in range(BITS)})
    nets.update({f"wl{w}": "0" for w in range(WORDS)})
    nets.update({f"match{w}": f"match{w}" for w in range(WORDS)})
    order = array_ports()
    for port in order:
        if port not in nets and re.fullmatch(r"blb?(zero)?\d+", port):
            nets[port] = "0"
    missing = [port for port in order if port not in nets]
    if missing:
        raise SystemExit(f"error: pulkey_ternary_array has ports {missing} that the bench does not drive")
    return f"xarray {' '.join(nets[port] for port in order)} pulkey_ternary_array"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ternary", action="store_true", help="write benches/ternary_array.sp")
    ternary = parser.parse_args().ternary
    # List the searches as (key, mask, what) and the entries as (one, zero) masks
    if ternary:
        found = ternary_searches()
        entries = [ternary_entry(w) for w in range(WORDS)]
    else:
        found = [(key, 0, "") for key in searches()]
        entries = [(stored(w), ~stored(w) & ALL) for w in range(WORDS)]
    keys = [key for key, _, _ in found]
    count = len(found)
    stop_ns = START_NS + count * PERIOD_NS
    expected = [[ternary_match(entries[w], key, mask) for w in range(WORDS)] for key, mask, _ in found]
    print(f"make_array_bench: {count} searches over {WORDS} stored {'entries' if ternary else 'words'}, {stop_ns:g} ns")
    if ternary:
        lines = [
            "Pulkey ternary array: search the drawn ternary array through its drivers and sense",
            "* Written by benches/make_array_bench.py --ternary; edit the script, not this file.",
            "* Searches, bit 15 first, x masked (sl and slb both high):",
        ]
        lines += [f"*   {key_text(key, mask)}  {what}" for key, mask, what in found]
    else:
        lines = [
            "Pulkey array: search the drawn array through its drivers and sense",
            "* Written by benches/make_array_bench.py; edit the script, not this file.",
            "* Searches " + ", ".join(f"{key:04x}" for key in keys),
        ]
    lines += [
        "",
        "vsupply supply 0 {vdd}",
        "* Kit buffers from PWL sources give real edges",
    ]
    if ternary:
        # Drive sl through one search-line driver and slb through another, so that a masked bit drives both high
        for i in range(BITS):
            sl = [0] + [((key | mask) >> i) & 1 for key, mask, _ in found]
            slb_low = [0] + [1 - (((~key | mask) >> i) & 1) for key, mask, _ in found]
            lines.append(pwl(sl, f"key{i}"))
            lines.append(f"xbuffer_key{i} p_key{i} 0 0 supply supply key{i} sky130_fd_sc_hd__buf_2")
            lines.append(instance(f"xsl{i}", "sl_driver", {"key": f"key{i}", "sl": f"sl{i}", "slb": f"spare_slb{i}",
                                                           "vddp": "supply", "vss": "0"}))
            lines.append(pwl(slb_low, f"keyb{i}"))
            lines.append(f"xbuffer_keyb{i} p_keyb{i} 0 0 supply supply keyb{i} sky130_fd_sc_hd__buf_2")
            lines.append(instance(f"xslb{i}", "sl_driver", {"key": f"keyb{i}", "sl": f"spare_sl{i}", "slb": f"slb{i}",
                                                            "vddp": "supply", "vss": "0"}))
    else:
        # Drive the keys through kit buffers and the search-line drivers
        for i in range(BITS):
            levels = [0] + [(key >> i) & 1 for key in keys]
            lines.append(pwl(levels, f"key{i}"))
            lines.append(f"xbuffer_key{i} p_key{i} 0 0 supply supply key{i} sky130_fd_sc_hd__buf_2")
            lines.append(instance(f"xsl{i}", "sl_driver", {"key": f"key{i}", "sl": f"sl{i}", "slb": f"slb{i}",
                                                           "vddp": "supply", "vss": "0"}))
    # Drive the timer column: sen through a search-line driver to tl, then the timer buffer to the head
    # (its sen input drops the head as soon as sen falls)
    lines.append(pulses(0.0, SEN_HIGH_NS, count, "sen", 0))
    lines.append("xbuffer_sen p_sen 0 0 supply supply sen sky130_fd_sc_hd__buf_2")
    lines.append(instance("xtimer", "sl_driver", {"key": "sen", "sl": "tl", "slb": "tlb", "vddp": "supply", "vss": "0"}))
    lines.append(f"cload_tlb tlb 0 {TIMER_LOAD_FF}f")
    lines.append(instance("xtimer_buffer", "timer_buffer", {"in": "tl", "sen": "sen", "out": "head", "vddp": "supply", "vss": "0"}))
    # Drive cb through two kit buffers; it falls as sen rises and rises 1 ns after sen falls
    lines.append(pulses(0.0, CB_LOW_NS, count, "cb", 1))
    lines.append("xbuffer_cb p_cb 0 0 supply supply cb_small sky130_fd_sc_hd__buf_2")
    lines.append("xbuffer_cb_large cb_small 0 0 supply supply cb sky130_fd_sc_hd__buf_8")
    # Place the array; idle write drivers hold the bitlines low and every wordline is low
    bus = lambda name, n=BITS: " ".join(f"{name}{i}" for i in range(n))
    zeros = lambda n: " ".join(["0"] * n)
    if ternary:
        lines.append(ternary_array_line())
    else:
        lines.append(f"xarray supply 0 {zeros(2 * BITS)} {bus('sl')} {bus('slb')} {zeros(WORDS)} cb head tl "
                     f"{bus('match', WORDS)} done pulkey_array")
    # Sense every word and the replica
    for w in range(WORDS):
        lines.append(instance(f"xsense{w}", "match_sense", {"seg": f"match{w}", "match_n": f"match_n{w}",
                                                            "vdd": "supply", "vss": "0"}))
    # Strobe through done_sense and done_delay, as the macro does: the replica alone is as long as a word, and
    # done_delay's slow first stage stands in for four more stages (Design failures, Search energy, attempt 6)
    lines.append(instance("xsense_done", "done_sense", {"in": "done", "out": "done_sensed", "vdd": "supply", "vss": "0"}))
    lines.append(instance("xdone_delay", "done_delay", {"in": "done_sensed", "out": "done_n", "vdd": "supply", "vss": "0"}))
    # Store the words
    if ternary:
        lines.append("* Stored entries, bit 15 first, x either, n never:")
        lines += [f"*   word {w:2}: {ternary_text(*entries[w])}" for w in range(WORDS)]
        for w in range(WORDS):
            one, zero = entries[w]
            conditions = []
            for i in range(BITS):
                bit_one, bit_zero = (one >> i) & 1, (zero >> i) & 1
                cell = f"xarray.xword{w}.xcell{i}"
                conditions.append(f"v({cell}.one)={{{bit_one}*vdd}} v({cell}.oneb)={{{1 - bit_one}*vdd}} "
                                  f"v({cell}.zero)={{{bit_zero}*vdd}} v({cell}.zerob)={{{1 - bit_zero}*vdd}}")
            lines.append(".ic " + " ".join(conditions))
    else:
        lines.append("* Stored words: " + ", ".join(f"{stored(w):04x}" for w in range(WORDS)))
        for w in range(WORDS):
            conditions = []
            for i in range(BITS):
                bit = (stored(w) >> i) & 1
                conditions.append(f"v(xarray.xword{w}.xcell{i}.d)={{{bit}*vdd}} v(xarray.xword{w}.xcell{i}.db)={{{1 - bit}*vdd}}")
            lines.append(".ic " + " ".join(conditions))
    lines.append(".include ../build/cells/sl_driver.spice")
    lines.append(".include ../build/cells/timer_buffer.spice")
    lines.append(".include ../build/cells/match_sense.spice")
    lines.append(".include ../build/cells/done_sense.spice")
    lines.append(".include ../build/cells/done_delay.spice")
    lines.append("")
    # Judge each search at the falling done_n
    control = [".control",
               "save v(supply) v(done_n) " + " ".join(f"v(match_n{w})" for w in range(WORDS)),
               # Cap the step at 50 ps: with only PWL edges, 200 ps moved a word's match flag by 0.7 ns
               f"tran 20p {stop_ns:g}n 0 50p",
               "let half = v(supply)[0] / 2",
               "let errors = 0",
               "let margin = 100",
               "let late = 0"]
    for k, (key, mask, what) in enumerate(found):
        t0 = START_NS + k * PERIOD_NS
        matches = [w for w in range(WORDS) if expected[k][w]]
        if ternary:
            control.append(f"* Search {k}: key {key_text(key, mask)}, {what}, expected matches {matches}")
        else:
            control.append(f"* Search {k}: key {key:04x}, expected matches {matches}")
        control.append(f"let done{k} = -1")
        control.append(f"meas tran done{k} when v(done_n)=$&half fall=1 from={t0:g}n to={t0 + CB_LOW_NS:g}n")
        control.append(f"if done{k} < 0")
        control.append(f"  echo \"search {k}: done_n never fell\"")
        control.append("  let errors = errors + 1")
        control.append("else")
        for w in range(WORDS):
            control.append(f"  meas tran flag{k}_{w} find v(match_n{w}) at=$&done{k}")
            test = "flag{0}_{1} > half" if expected[k][w] else "flag{0}_{1} < half"
            control.append(f"  if {test.format(k, w)}")
            control.append(f"    echo \"search {k}: word {w} {'missed' if expected[k][w] else 'false match'}\"")
            control.append("    let errors = errors + 1")
            control.append("  end")
            if expected[k][w]:
                control.append(f"  let match{k}_{w} = 1")
                control.append(f"  meas tran match{k}_{w} when v(match_n{w})=$&half fall=1 from={t0:g}n to={t0 + CB_LOW_NS:g}n")
                control.append(f"  let gap = (done{k} - match{k}_{w}) * 1e9")
                control.append("  if gap < margin")
                control.append("    let margin = gap")
                control.append("  end")
        control.append(f"  let delay = (done{k} - {t0:g}e-9) * 1e9")
        control.append("  if delay > late")
        control.append("    let late = delay")
        control.append("  end")
        control.append("end")
    control += ["echo \"errors = $&errors\"",
                "echo \"margin = $&margin\"",
                "echo \"done_delay = $&late\"",
                "* Print the run's time, which a control block does not print at its end",
                "rusage all",
                ".endc",
                ".end"]
    may_fail = [f"done{k}" for k in range(count)] + [f"match{k}_{w}" for k in range(count)
                                                     for w in range(WORDS) if expected[k][w]]
    path = ROOT / "benches" / ("ternary_array.sp" if ternary else "array.sp")
    path.write_text("\n".join(lines + control) + "\n")
    print(f"make_array_bench: wrote {path.relative_to(ROOT)}; may_fail = {may_fail}")


if __name__ == "__main__":
    main()
