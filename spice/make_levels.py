#!/usr/bin/env python3
"""Type out the regular SPICE levels above the leaf cells."""

from pathlib import Path

BITS = 16
WORDS = 16
REPLICA_STAGES = 16


# Give each word switch one pull-up's current at a time; it loads cb
WORD_SWITCH = "sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"

HEADER = "* {title}\n* Written by spice/make_levels.py; edit the script, not this file.\n"


def bus(name, count=BITS):
    return " ".join(f"{name}{i}" for i in range(count))


def bitlines(ternary):
    """The word's bitline ports: the binary pair, and in the ternary word the zero latch's pair after it."""
    pairs = f"{bus('bl')} {bus('blb')}"
    return f"{pairs} {bus('blzero')} {bus('blbzero')}" if ternary else pairs


def word_ports(ternary):
    """The word's ports; the ternary word's 102 put the supplies first, as the array's do (see array)."""
    if ternary:
        return f"vdd vss {bitlines(ternary)} {bus('sl')} {bus('slb')} wl cb head match"
    return f"{bitlines(ternary)} {bus('sl')} {bus('slb')} wl cb head match vdd vss"


def word(ternary=False):
    name = "pulkey_ternary_word" if ternary else "pulkey_word"
    lines = [HEADER.format(title="Pulkey ternary word" if ternary else "Pulkey word"),
             f".subckt {name} {word_ports(ternary)}"]
    # Chain the cells
    for i in range(BITS):
        previous = "head" if i == 0 else f"seg{i - 1}"
        following = "match" if i == BITS - 1 else f"seg{i}"
        if ternary:
            lines.append(f"xcell{i} bl{i} blb{i} blzero{i} blbzero{i} wl sl{i} slb{i} {previous} {following} cb pu vdd vss "
                         "pfcam_ternary_cell")
        else:
            lines.append(f"xcell{i} bl{i} blb{i} wl sl{i} slb{i} {previous} {following} cb pu vdd vss pfcam_cell")
    lines += [
        "* Word switch opens on cb, so every segment clears at once with no pull-up fighting its reset",
        f"xswitch pu cb vdd vdd {WORD_SWITCH}", f".ends {name}", ""]
    return "\n".join(lines)


def replica(ternary=False):
    name = "pulkey_ternary_replica" if ternary else "pulkey_replica"
    stage = "pfcam_ternary_replica" if ternary else "pfcam_replica"
    lines = [HEADER.format(title="Pulkey ternary replica word" if ternary else "Pulkey replica word"),
             f".subckt {name} tl cb head done vdd vss"]
    # Chain the stages
    for i in range(REPLICA_STAGES):
        previous = "head" if i == 0 else f"seg{i - 1}"
        following = "done" if i == REPLICA_STAGES - 1 else f"seg{i}"
        lines.append(f"xstage{i} tl {previous} {following} cb pu vdd vss {stage}")
    lines += [f"xswitch pu cb vdd vdd {WORD_SWITCH}", f".ends {name}", ""]
    return "\n".join(lines)


def array(ternary=False):
    name = "pulkey_ternary_array" if ternary else "pulkey_array"
    prefix = "pulkey_ternary_" if ternary else "pulkey_"
    # Put the supplies first: ngspice reads a token past the 100th node of an instance line as a parameter when
    # it can, so a node named vdd there becomes a new node named after the value of the parameter vdd.
    lines = [HEADER.format(title="Pulkey ternary array" if ternary else "Pulkey array"),
             f".subckt {name} vdd vss {bitlines(ternary)} {bus('sl')} {bus('slb')} {bus('wl', WORDS)} cb head tl "
             f"{bus('match', WORDS)} done"]
    # Place the words
    for w in range(WORDS):
        ports = word_ports(ternary).replace(" wl ", f" wl{w} ").replace(" match", f" match{w}")
        lines.append(f"xword{w} {ports} {prefix}word")
    # Place the replica below the last word
    lines += [f"xreplica tl cb head done vdd vss {prefix}replica", f".ends {name}", ""]
    return "\n".join(lines)


def macro(ternary=False):
    """The macro; the ternary one has a second write driver per column, for the zero latch's pair, on wzero."""
    name = "pulkey_ternary_macro" if ternary else "pulkey_macro"
    data = f"{bus('wdata')} {bus('wzero')}" if ternary else bus("wdata")
    ports = (f"{bus('key')} sen cb {bus('wl', WORDS)} {data} wen hdr_weak_n hdr_main_n iso "
             f"{bus('match_n', WORDS)} done_n vdd vss")
    lines = [HEADER.format(title="Pulkey ternary macro" if ternary else "Pulkey macro"), f".subckt {name} {ports}"]
    lines += ["* Switched periphery rail", "xheader hdr_weak_n hdr_main_n vdd vddp header"]
    lines.append("* Search-line drivers")
    lines += [f"xsl{i} key{i} iso sl{i} slb{i} vddp vss sl_driver" for i in range(BITS)]
    lines += ["* Timer column, the tl half of a search-line driver on the replica row",
              "xtimer sen iso tl vddp vss timer_driver",
              "xtimer_buffer tl sen sen_d vddp vss timer_buffer"]
    lines.append("* Wordline and write drivers")
    lines += [f"xwl{w} wl{w} wli{w} vddp vss wl_driver" for w in range(WORDS)]
    lines += [f"xwrite{i} wdata{i} wen bl{i} blb{i} vddp vss write_driver" for i in range(BITS)]
    if ternary:
        lines.append("* Write drivers of the zero latches, on the same wen, so a word and its mask land in one pulse")
        lines += [f"xwrite_zero{i} wzero{i} wen blzero{i} blbzero{i} vddp vss write_driver" for i in range(BITS)]
    lines += ["* Segment reset on the always-on rail, held until sen_d has fallen", "xcb cb sen_d cbi vdd vss cb_driver"]
    lines += ["* Array with its replica row",
              f"xarray vdd vss {bitlines(ternary)} {bus('sl')} {bus('slb')} {bus('wli', WORDS)} cbi sen_d tl "
              f"{bus('seg', WORDS)} replica_done {name.replace('macro', 'array')}"]
    lines.append("* Match sense")
    lines += [f"xsense{w} seg{w} match_n{w} vdd vss match_sense" for w in range(WORDS)]
    lines.append("* Replica sense with a pull-up of its own, so done_n rises soon after the reset")
    lines.append("xsense_done replica_done done_sense vdd vss done_sense")
    lines.append("xdone_delay done_sense done_n vdd vss done_delay")
    lines.append("* Power-down clamps")
    clamped = [f"wli{w}" for w in range(WORDS)] + [f"sl{i}" for i in range(BITS)] + [f"slb{i}" for i in range(BITS)]
    lines += [f"xclamp_{node} iso {node} vss pd_clamp" for node in clamped + ["tl", "sen_d"]]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# Write each level
if __name__ == "__main__":
    here = Path(__file__).parent
    for name, text in (("pulkey_word", word()), ("pulkey_replica", replica()), ("pulkey_array", array()),
                       ("pulkey_macro", macro()), ("pulkey_ternary_word", word(True)),
                       ("pulkey_ternary_replica", replica(True)), ("pulkey_ternary_array", array(True)),
                       ("pulkey_ternary_macro", macro(True))):
        (here / f"{name}.spice").write_text(text)
        print(f"wrote spice/{name}.spice")
