"""Model bench.

Characterises the blocks that the real-number model is made of, writes the
model's parameters, runs the model in Icarus on the search bench's program,
runs the same search on the transistors of the extracted array, and prints the
model's error.

It is the command bench `model` of the sign-off: it reads the corner's models
from $SIGNOFF_HEADER and the extracted array and the schematic blocks from
$SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. Run it by hand with
`make model`, which also keeps the parameters that the run wrote in
model/pulkey_model_params.svh.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim_check  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
REPLICA_STAGES = 16
# Stored word and the two searches of the block bench: the complement, then a full match
STORED = 0xA5A5
SEARCHES = [0x5A5A, 0xA5A5]
CYCLE_NS = 20
EVALUATE_NS = 15
BLOCK_STOP_NS = 5 + len(SEARCHES) * CYCLE_NS + 5
# Load each line with the other words' gates, each gate's charge over a full swing taken from the kit's
# model at the run's corner (design review G5): a compare gate on a search line, a reset gate and the
# word switch on cb, the restore pMOS and the enable nMOS on a chain head
GATES = {
    "compare": "sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42",
    "reset": "sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
    "switch": "sky130_fd_pr__pfet_01v8 l=0.15 w=1.0",
    "restore": "sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42",
    "enable": "sky130_fd_pr__nfet_01v8 l=0.15 w=0.84",
}
PFET_GATES = ("switch", "restore")
# Carry the figures that no block bench here measures
# The model holds a search back until the wake-up time less its own search delay, so each corner takes
# its own wake-up time: tt from the sign-off run of 08ccd3a, ss_cold and ff_hot from the CI run of 0018f82.
WAKE_NS = {"tt": 22.77, "ss_cold": 24.3, "ff_hot": 22.1}
RETENTION_UA = 0.53   # retention bench at ff_hot of the sign-off run of 08ccd3a, where its limit is set
# Read the model and the transistors over the cycle of the second search
WINDOW_NS = (34.9, 44.9)
SEARCH_BENCH = ROOT / "benches/search.sp"
# Step the block deck finely; a coarse step delays the word's flag (Design failures, Coarse time
# step in the word bench)
BLOCK_STEP = "10p"
BLOCK_MAX_STEP = "20p"

# Spot a tool's error line, but not a figure named errors
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\w*\s*=)|error:|simulation\(s\) aborted|Timestep too small", re.I)

BLOCK_SUPPLIES = ["keys", "timer", "reset", "word", "replica", "sense"]


def say(text):
    print(f"model: {text}", flush=True)


def pwl(points):
    return " ".join(f"{time:g}n {level}" for time, level in points)


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def bus(name):
    return " ".join(f"{name}{bit}" for bit in range(BITS))


def gate_deck(header):
    """A deck that swings each gate of GATES from 0 V to the supply and integrates its charge.

    The nMOS sit with source, drain and body at 0 V, the pMOS with them at the supply, as on the idle lines.
    """
    lines = ["Pulkey model gates: charge of one gate over a full swing", f'.include "{header}"',
             "vsupply supply 0 {vdd}"]
    for name, device in GATES.items():
        rail = "supply" if name in PFET_GATES else "0"
        lines += [f"v{name} g{name} 0 pwl(0 0 1n 0 2n {{vdd}})",
                  f"x{name} {rail} g{name} {rail} {rail} {device} ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f".meas tran q_{name} integ i(v{name}) from=0.5n to=4n",
                  f".meas tran {name}_ff param='-q_{name}/vdd*1e15'"]
    lines += [".tran 10p 4n 0 10p", ".end"]
    return "\n".join(lines) + "\n"


def gate_loads(text):
    """Each gate's capacitance in fF, read from the gate deck's log."""
    return measure.read_figures(text, [f"{name}_ff" for name in GATES])


def array_loads(loads, gates):
    """The load of each line on the word, from the extracted array's wires and the other words' gates."""
    others = 15
    return {
        "column": measure.wire_load_ff(loads, "sl0") + others * gates["compare_ff"],
        "reset": measure.wire_load_ff(loads, "cb") + others * (BITS * gates["reset_ff"] + gates["switch_ff"]),
        "head": measure.wire_load_ff(loads, "head") + others * (gates["restore_ff"] + gates["enable_ff"]),
        "timer": measure.wire_load_ff(loads, "tl"),
    }


def wired(netlist, loads, cell, nets, prefix):
    """A copy of a schematic cell with the drawn wire of each inner net added as a capacitor to ground.

    Each net takes the mean wire load of its like nets in the extracted array, as
    word 0 (or the replica) draws them, for example xword0_xcell3_x for the x of bit 3.
    """
    lines = measure.subckt(netlist, cell)
    lines[0] = lines[0].replace(cell, f"{cell}_wired", 1)
    added = [f"cwire_{net} {net} vss {measure.mean_wire_load_ff(loads, prefix + pattern):.3f}f"
             for net, pattern in nets.items()]
    return lines[:-1] + added + lines[-1:]


def wired_blocks(netlist, loads):
    """The schematic word and replica with the extracted array's own wires inside them."""
    cell = wired(netlist, loads, "pfcam_cell", {"x": r"xcell\d+_x", "s": r"xcell\d+_s", "next": r"seg\d+",
                                                 "d": r"xcell\d+_d", "db": r"xcell\d+_db"}, "xword0_")
    stage = wired(netlist, loads, "pfcam_replica", {"x": r"xstage\d+_x", "s": r"xstage\d+_s", "next": r"seg\d+"},
                  "xreplica_")
    lines = ["* Word and replica cells with the drawn wires of their inner nets", *cell, *stage]
    # Copy the word and replica rows onto the wired cells, with their pull-up rail's wire
    for name, path, rail in (("pulkey_word", "spice/pulkey_word.spice", "xword0_pu"),
                             ("pulkey_replica", "spice/pulkey_replica.spice", "xreplica_pu")):
        body = measure.subckt((ROOT / path).read_text(), name)
        body = [line.replace(" pfcam_cell", " pfcam_cell_wired").replace(" pfcam_replica", " pfcam_replica_wired")
                for line in body]
        body[0] = body[0].replace(name, f"{name}_wired", 1)
        body.insert(-1, f"cwire_pu pu vss {measure.wire_load_ff(loads, rail):.3f}f")
        lines += body
    return lines


def block_deck(header, netlist, loads, blocks):
    """A deck of one schematic word, its replica, timer, sense and drivers, each block on a supply of its own."""
    lines = ["Pulkey model blocks: the schematic word with the extracted array's loads",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells()}"',
             *blocks,
             "* Supply each block apart, so that its charge is read alone; the search-line drivers and",
             "* the timer column draw on the periphery rail through the header, both stages on, as in the macro",
             "vheader vheader 0 {vdd}", "xheader 0 0 vheader vddp header",
             "vkeys vkeys vddp dc 0", "vtimer vtimer vddp dc 0"]
    lines += [f"v{name} v{name} 0 {{vdd}}" for name in BLOCK_SUPPLIES if name not in ("keys", "timer")]
    lines.append("vddl vddl 0 {vdd}")
    # Drive the keys, sen and cb through kit buffers
    lines.append("* Keys, sen and cb through kit buffers; cb falls before sen rises")
    for bit in range(BITS):
        points, previous = [(0, "0")], 0
        for cycle, key in enumerate(SEARCHES):
            start = 5 + cycle * CYCLE_NS
            level = key >> bit & 1
            points += [(start - 0.5, f"{{{previous}*vdd}}"), (start - 0.4, f"{{{level}*vdd}}")]
            previous = level
        lines += [f"vkey{bit} p_key{bit} 0 pwl({pwl(points)})",
                  f"xdrive_key{bit} p_key{bit} 0 0 vddl vddl key{bit} sky130_fd_sc_hd__buf_2"]
    sen, cb = [(0, "0")], [(0, "{vdd}")]
    for cycle in range(len(SEARCHES)):
        start = 5 + cycle * CYCLE_NS
        stop = start + EVALUATE_NS
        sen += [(start + 0.1, "0"), (start + 0.2, "{vdd}"), (stop, "{vdd}"), (stop + 0.1, "0")]
        cb += [(start - 0.2, "{vdd}"), (start - 0.1, "0"), (stop, "0"), (stop + 0.1, "{vdd}")]
    lines += [f"vsen p_sen 0 pwl({pwl(sen)})", "xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2",
              f"vcb p_cb 0 pwl({pwl(cb)})", "xdrive_cb p_cb 0 0 vddl vddl cb sky130_fd_sc_hd__buf_2"]
    lines.append("* Search-line drivers, with the rest of each column")
    for bit in range(BITS):
        lines += [f"xsl{bit} key{bit} 0 sl{bit} slb{bit} vkeys 0 sl_driver",
                  f"cload_sl{bit} sl{bit} 0 {loads['column']:.2f}f", f"cload_slb{bit} slb{bit} 0 {loads['column']:.2f}f"]
    lines += ["* Timer column and chain-head buffer",
              "xtimer sen 0 tl vtimer 0 timer_driver",
              "xtimer_buffer tl sen sen_d vtimer 0 timer_buffer",
              f"cload_tl tl 0 {loads['timer']:.2f}f", f"cload_head sen_d 0 {loads['head']:.2f}f",
              "* Segment reset, with the other words' reset gates",
              "xcb cb sen_d cbi vreset 0 cb_driver", f"cload_cb cbi 0 {loads['reset']:.2f}f",
              "* Word, replica and senses; the bitlines rest low",
              f"xword {' '.join(['0'] * 2 * BITS)} {bus('sl')} {bus('slb')} 0 cbi sen_d match vword 0 pulkey_word_wired",
              "xreplica tl cbi sen_d replica_done vreplica 0 pulkey_replica_wired",
              "xsense match match_n vsense 0 match_sense",
              "xsense_done replica_done done_sense vreplica 0 done_sense",
              "xdone_delay done_sense done_n vreplica 0 done_delay",
              "* Load the flag and done_n with a kit gate each, as the sequencer does",
              "xload_match match_n 0 0 vddl vddl load_match sky130_fd_sc_hd__buf_1",
              "xload_done done_n 0 0 vddl vddl load_done sky130_fd_sc_hd__inv_1",
              "* Load done_n with the routed sequencer's net, as the search bench does",
              "cwire_done_n done_n 0 28f",
              "* Stored word"]
    stored = [f"v(xword.xcell{bit}.d)={{{STORED >> bit & 1}*vdd}} v(xword.xcell{bit}.db)={{{1 - (STORED >> bit & 1)}*vdd}}"
              for bit in range(BITS)]
    lines += [".ic " + " ".join(stored[index:index + 4]) for index in range(0, BITS, 4)]
    stop = BLOCK_STOP_NS
    probes = "v(sen) v(sen_d) v(match) v(match_n) v(replica_done) v(done_n) v(cb) " + \
             " ".join(f"i(v{name})" for name in BLOCK_SUPPLIES)
    # Start from the initial conditions, as the macro benches do: the operating point of a word with a
    # slowed chain failed even under source stepping, and the first search comes 4.5 ns after the start
    lines += [f".tran {BLOCK_STEP} {stop}n 0 {BLOCK_MAX_STEP} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata blocks.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_deck(header, netlist):
    """The search bench's own deck on the extracted array, writing the pins and the supply current.

    The schematic word, replica and array that the bench includes give way to the
    extracted array of the netlist, as the sign-off does for a deck; its other
    files are read where they lie.
    """
    bench = SEARCH_BENCH.read_text().splitlines()
    lines = [bench[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{stdcells()}"']
    for line in bench[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if Path(words[1]).stem in ("pulkey_word", "pulkey_replica", "pulkey_array"):
                continue
            line = f'.include "{(SEARCH_BENCH.parent / words[1]).resolve()}"'
        elif words[:1] == [".end"]:
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    lines += [".save i(vdd)", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata search.txt v(sen) v(match_n0) v(done_n) v(cb) i(vdd)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_parameters(waves, vdd):
    """The model's delays and energies from the block bench's second search, a full match."""
    time = waves["time"]
    start = (5 + CYCLE_NS) * 1e-9

    # Find each edge at half the supply, in seconds
    def edge(name, kind, after):
        return measure.crossing(time, waves[name], vdd / 2, kind, after)

    t_sen = edge("v(sen)", "rise", start - 1e-9)
    t_head = edge("v(sen_d)", "rise", t_sen)
    t_match = edge("v(match)", "rise", t_head)
    t_flag = edge("v(match_n)", "fall", t_match)
    t_replica = edge("v(replica_done)", "rise", t_head)
    t_done = edge("v(done_n)", "fall", t_replica)
    t_cb = edge("v(cb)", "rise", start + (EVALUATE_NS - 1) * 1e-9)
    t_ready = edge("v(done_n)", "rise", t_cb)
    delays = {
        "TIMER_NS": t_head - t_sen,
        "STAGE_NS": (t_match - t_head) / BITS,
        "SENSE_NS": t_flag - t_match,
        "REPLICA_STAGE_NS": (t_replica - t_head) / REPLICA_STAGES,
        "STROBE_NS": t_done - t_replica,
        "RESET_NS": t_ready - t_cb,
    }
    delays = {name: value * 1e9 for name, value in delays.items()}
    # Read each block's energy in both cycles
    energy = {}
    for cycle in range(len(SEARCHES)):
        begin = (4 + cycle * CYCLE_NS) * 1e-9
        for name in BLOCK_SUPPLIES:
            energy[name, cycle] = -measure.charge(time, waves[f"i(v{name})"], begin, begin + CYCLE_NS * 1e-9) * vdd * 1e12
    changed = bin(SEARCHES[0] ^ SEARCHES[1]).count("1")
    energies = {
        "SEARCH_LINE_PJ": energy["keys", 1] / changed,
        "CB_PJ": energy["reset", 1],
        # The complement charges no segment, so the difference is the full match's sixteen
        "SEGMENT_PJ": (energy["word", 1] - energy["word", 0]) / BITS,
        "TIMER_PJ": energy["timer", 1],
        "REPLICA_PJ": energy["replica", 1],
        "FLAG_PJ": energy["sense", 1] - energy["sense", 0],
    }
    return delays, energies


def parameters_file(delays, energies, corner):
    """The model's parameter file."""
    # Name the make target that keeps the file: typical by make model, the others by make model_corners
    target = "make model" if corner == "tt" else "make model_corners"
    lines = ["// Pulkey model parameters",
             f"// Written by model/characterise.py from the model bench's block deck at {corner} and kept by",
             f"// {target}; edit the script, not this file. WAKE_NS and RETENTION_UA are carried from the",
             "// wake-up and retention benches (see the script).", "",
             "// Delays (ns)"]
    notes = {
        "TIMER_NS": "sen pin to the chain heads (timer column and buffer)",
        "STAGE_NS": "one matching bit of a word's chain",
        "SENSE_NS": "last segment to the match_n pin",
        "REPLICA_STAGE_NS": "one stage of the replica chain",
        "STROBE_NS": "replica end to done_n falling (done_sense and done_delay)",
        "RESET_NS": "cb pin rising to done_n rising",
        "SEARCH_LINE_PJ": "one search line pair that changes",
        "CB_PJ": "one cb pulse",
        "SEGMENT_PJ": "one matchline segment charged",
        "TIMER_PJ": "timer column and its buffer",
        "REPLICA_PJ": "replica row and its sense",
        "FLAG_PJ": "one match flag lowered",
    }
    for name, value in delays.items():
        lines.append(f"parameter real {name:<16} = {value:.4f},  // {notes[name]}")
    lines.append(f"parameter real {'WAKE_NS':<16} = {WAKE_NS[corner]:.2f},  // header enable to the first correct flag")
    lines += ["", "// Energies (pJ)"]
    for name, value in energies.items():
        lines.append(f"parameter real {name:<16} = {value:.4f},  // {notes[name]}")
    lines += ["", "// Currents (uA)", "// The retention figure is the ff_hot one, the corner where its limit is set.",
              f"parameter real {'RETENTION_UA':<16} = {RETENTION_UA:.2f}"]
    return "\n".join(lines) + "\n"


def run(command, log, folder):
    """Start one tool, its output in a log of its own."""
    say(f"start {' '.join(str(word) for word in command[:3])}, log {log}")
    return subprocess.Popen(command, cwd=folder, stdout=open(folder / log, "w"), stderr=subprocess.STDOUT)


def finished(process, folder, log):
    """Wait for one tool and fail on a crash, an error line or an unfinished run."""
    code = process.wait()
    text = (folder / log).read_text(errors="replace")
    if code != 0:
        raise measure.MeasureError(f"{log}: exit {code}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise measure.MeasureError(f"{log}: {line.strip()}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Take each gate's charge from the kit's model
    (folder / "gates.sp").write_text(gate_deck(header))
    gates = gate_loads(finished(run(["ngspice", "-b", "gates.sp"], "gates.log", folder), folder, "gates.log"))
    say("gates " + ", ".join(f"{name} {value:.2f} fF" for name, value in gates.items()))

    # Write both decks
    netlist_text = netlist.read_text()
    wires = measure.wire_loads(netlist_text)
    loads = array_loads(wires, gates)
    say("loads " + ", ".join(f"{name} {value:.1f} fF" for name, value in loads.items()))
    (folder / "blocks.sp").write_text(block_deck(header, netlist, loads, wired_blocks(netlist_text, wires)))
    (folder / "search.sp").write_text(search_deck(header, netlist))

    # Run the block deck and the transistor search side by side, one thread each
    blocks = run(["ngspice", "-b", "blocks.sp"], "blocks.log", folder)
    search = run(["ngspice", "-b", "search.sp"], "search.log", folder)
    try:
        return compare(folder, vdd, corner, blocks, search)
    finally:
        # Stop a run left behind by a failure
        for process in (blocks, search):
            if process.poll() is None:
                process.kill()


def compare(folder, vdd, corner, blocks, search):
    """Write the parameters, run the model, and compare it with the transistor search."""
    finished(blocks, folder, "blocks.log")
    say("block deck done")

    # Write the parameters and run the model
    block_waves = measure.read_waveforms(folder / "blocks.txt")
    measure.require_end(block_waves, BLOCK_STOP_NS * 1e-9)
    delays, energies = block_parameters(block_waves, vdd)
    for name, value in {**delays, **energies}.items():
        print(f"{name.lower()} = {value:.5g}")
    (folder / "pulkey_model_params.svh").write_text(parameters_file(delays, energies, corner))
    say("compile the model's search bench")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-I", str(ROOT / "benches"), "-s", "search_tb",
                    "-o", str(folder / "model.vvp"), str(ROOT / "model/search_tb.sv"), str(ROOT / "model/pulkey_model.sv"),
                    str(ROOT / "benches/pulkey_program.sv"), str(ROOT / "rtl/pulkey_seq.sv")], check=True)
    model_text = finished(run(["vvp", "-n", "model.vvp"], "model.log", folder), folder, "model.log")
    model = measure.read_figures(model_text, ["model_delay_ns", "model_done_ns", "model_energy_pj", "errors",
                                              "pin_disagreements"])
    if model["pin_disagreements"]:
        raise measure.MeasureError("model.log: the model's pins disagree with its own delays")
    say(f"model search: {model['model_delay_ns']:.3f} ns, {model['errors']:.0f} errors")

    # Measure the transistor search
    search_text = finished(search, folder, "search.log")
    say("transistor search done")
    cosim_faults = cosim_check.count_faults(search_text)
    waves = measure.read_waveforms(folder / "search.txt")
    measure.require_end(waves, measure.transient_stop(SEARCH_BENCH.read_text()))
    time = waves["time"]
    t_sen = measure.crossing(time, waves["v(sen)"], vdd / 2, "rise", WINDOW_NS[0] * 1e-9)
    t_match = measure.crossing(time, waves["v(match_n0)"], vdd / 2, "fall", t_sen)
    t_done = measure.crossing(time, waves["v(done_n)"], vdd / 2, "fall", t_sen)
    transistor_energy = -measure.charge(time, waves["i(vdd)"], WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9) * vdd * 1e12
    transistor = {"delay": (t_match - t_sen) * 1e9, "done": (t_done - t_sen) * 1e9}

    # Compare the model's two search delays with the transistors'
    worst, which = measure.worst_error_pct({
        "match_n0": (model["model_delay_ns"], transistor["delay"]),
        "done_n": (model["model_done_ns"], transistor["done"]),
    })
    say(f"worst delay error on {which}")
    print(f"model_delay_ns = {model['model_delay_ns']:.4f}")
    print(f"transistor_delay_ns = {transistor['delay']:.4f}")
    print(f"model_done_ns = {model['model_done_ns']:.4f}")
    print(f"transistor_done_ns = {transistor['done']:.4f}")
    print(f"model_energy_pj = {model['model_energy_pj']:.4f}")
    print(f"transistor_energy_pj = {transistor_energy:.4f}")
    print(f"energy_error_pct = {measure.error_pct(model['model_energy_pj'], transistor_energy):.3f}")
    print(f"model_errors = {model['errors']:.0f}")
    print(f"cosim_faults = {cosim_faults}")
    print(f"delay_error_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
