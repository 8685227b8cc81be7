Design failures
===============

Each failure met while designing Pulkey is kept here with its cause and fix.
The run that showed it is named.

Compare pair without a pMOS, at 1.45 V
---------------------------------------

*Run:* word bench at ss_cold, 1.45 V, 30 mismatch samples.

With an nMOS-only compare pair the node M reaches only VDD less one nMOS
threshold with body effect, about 0.8 V at ss_cold and 1.45 V. The replica
segments advanced about one stage in 1.5 ns, and ``done_n`` had not fallen
when ``cb`` rose 15 ns after the search began, in every sample. At tt and
1.45 V the same cell worked, but the margin from ``done_n`` to the word's
match flag spread from -2.1 to 3.4 ns (sigma 1.2 ns), so 7 of 30 samples
captured a hit before it arrived. M was still on its subthreshold tail when
the chain fired, so each stage delay followed the threshold of its compare
device.

*Attempt:* the compare pair in ``nfet_01v8_lvt``. ``done_n`` still did not fall
within 15 ns at ss_cold and 1.45 V in any sample.

*Fix:* a transmission-gate compare. A pMOS beside each compare nMOS, gated by
the opposite storage node, takes M to the full rail, so the chain nMOS on M
sees VDD. The cell has 15 transistors. The segment pull-up is a standard-Vt
pMOS for speed; it leaks nothing in power-down because the word switch above
it is off. The replica feeds M through the same gate from the timer column
line.

Time reversal in the co-simulation
----------------------------------

*Run:* smoke bench at tt.

With a ``timescale`` precision of 1 ps, ngspice stepped back a few
picoseconds after an input event that Icarus had already taken, and the
Icarus shim printed ``Error: time reversal`` eight times. The searches
were correct, but an error line voids a run.

*Attempt:* a precision of 10 ps in the sequencer and the bench program. The
smoke run was then clean, but in the sign-off run the pattern and wake-up
benches at ss_cold stepped back by up to 36 ps from a clock edge that the
bench program had already reached, and the shim printed the error 46 and 22
times.

*Fix:* a precision of 100 ps. The steps back are shorter than one tick,
which the shim accepts. An input edge is then taken up to 100 ps early
inside the logic, but its order with the other inputs is kept, and every
output is placed no earlier than the analog time at which it was computed.

Search energy above its limit
-----------------------------

*Runs:* energy bench at tt, ten searches for stored keys, split by block.

*Attempt 1, first cut.* 4.65 pJ per search on the schematic with wire
estimates of 0.2 fF/um, against a limit of 3 pJ: search-line drivers
1.32 pJ, ``cb`` driver 1.31 pJ, array 0.95 pJ, replica 0.42 pJ, timer
driver 0.41 pJ, timer buffer 0.21 pJ. Each compare node M of a column
swung rail to rail with its search line, and ``sen_d`` fell about 1 ns
after ``cb`` rose, so each word whose first stage had fired fought its
reset with the word switch open (F2).

*Floor of each term,* as capacitance times V squared at 1.8 V and
activity per search, from the netlist of the second cut: a changing search
line (8 of 16 per search) carries 16 compare gates of about 0.8 fF and
about 21 fF of extracted wire, 0.11 pJ each with its driver, 0.9 pJ in all;
the ``cb`` net carries 276 reset gates, 17 word switches and 185 fF of
extracted wire, about 450 fF with its driver, 1.5 pJ; each stage that fires
charges its segment and restores its X node, about 31 fJ, and about 51
stages fire per search (16 in the hit word, 20 in the replica, about 15
elsewhere), 1.6 pJ before the pull-up rails are counted; the timer column
and chain-head buffer 0.3 pJ.

*Attempt 2, second cut.* The compare moved into the pull-down of X
(gates on the stored bit and the search line), so M and its swing are
gone; ``sen_d`` falls within two gates of ``sen``, and ``cb`` reaches the
array only after ``sen_d`` has fallen; word switches went from 2 um to
1 um. On the schematic with the old wire estimates: 3.79 pJ. On the
schematic without wires: 2.67 pJ, of which search lines 0.49 pJ, timer
0.12 pJ, timer buffer 0.21 pJ, ``cb`` driver 0.69 pJ, sense 0.03 pJ and
array 1.12 pJ. On the extracted array: 4.33 pJ (design run).

The word and replica pull-up rails still fall to 0.82 V and 0.74 V in every
search. A stage k above 0 keeps its pull-up on until segment k-1 is reset,
so when the word switch opens the rail empties into the segments being
reset, and it recharges at the next search, about 0.35 pJ over the words
that fired two or more stages. Only a restore of every X at the start of
the reset, which needs another row line, would stop it.

*Attempt 3, the drawn wires.* Extraction added most of the difference
between 2.67 pJ and 4.33 pJ: 0.75 pJ on the search lines and 0.6 pJ on
``cb``. ``cb`` moved from met3 to met4, where it no longer couples to the
four met2 columns under it in every cell, the reset nMOS moved down to the
row axis so that its gate crosses less field, and the bitlines moved away
from the search lines. ``cb`` fell from 185.5 fF to 161.0 fF of wire and
each search line from 20.9 fF to 18.8 fF. Energy in the CI run of efda6b1: 4.24 pJ.

A smaller chain stage was also simulated (pull-up and enable nMOS at
0.42 um, smaller periphery drivers): 2.57 pJ against 2.67 pJ on the
schematic without wires, with the match flag 0.7 ns later at ss_cold
(4.31 ns against 3.60 ns from the ``sen`` pin in the word bench), which
the loop of F7 cannot pay. It was not kept.

What is left to try needs a new row line or a new circuit: a reset that
reaches only the words whose first stage fired, a restore of every X at the
start of the reset so that the pull-up rails keep their charge, and charge
recycling between ``sl`` and ``slb`` of a changing bit.

*The specification's case (design review G4).* Until 3862592 the bench's
window opened at the first search after wake-up, where 16 search lines rise
from all-low and every chain node starts at 0 V, and the preset words' low
nibbles were all distinct, the least chain activity that unique data allows.
The bench now makes two warm-up searches before its window and stores 16
random unique words drawn with a fixed seed. At tt on the extracted array
(design run of 3862592) this gives 4.38 pJ against 4.25 pJ: the search lines
fall by 0.15 pJ, and the array and ``cb`` rise by 0.26 pJ with the busier
chains.

*Floor of each term (design review G6),* as capacitance times V squared at
1.8 V and activity per search, beside the bench's split of the same run. The
model now takes each gate's charge from the kit's model at the run's corner
(model bench, gate deck): at tt a compare gate is 0.48 fF, a reset gate
0.53 fF, a word switch 1.10 fF, and a chain head's restore pMOS and enable
nMOS 1.49 fF together, against the 0.8, 1.8 and 1.3 fF taken before.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Term
     - Count
     - Floor (pJ)
     - Measured (pJ)
   * - Search lines
     - 8 of 16 pairs change; each changing line carries 16 compare gates,
       18.8 fF of extracted wire, the drivers' inner nodes and the ``sl`` to
       ``slb`` coupling
     - 1.08
     - 1.00
   * - Timer and ``sen_d``
     - timer column line, chain-head line of 17 rows, their buffers
     - 0.42
     - 0.50
   * - ``cb``
     - 355 fF: 161 fF of wire, 276 reset gates, 17 word switches, and the
       driver
     - 1.24
     - 1.37
   * - Array
     - about 21 fJ a firing stage and about 47 stages a search (16 in the hit
       word, 20 in the replica, the rest elsewhere), and the pull-up rails'
       dump at reset (0.13 pJ)
     - 1.18
     - 1.45
   * - Sense
     - 16 flags and the replica's sense
     - 0.05
     - 0.07
   * - Total
     -
     - 3.96
     - 4.38

The measured array term holds more firing stages than the floor's 47, since
random words share longer prefixes with the key than distinct low nibbles do.

*Attempt 4, cb in two steps (design review H3).* ``cb`` was charged and
discharged through a reservoir at about half the supply: on the rise an
nMOS joined ``cb`` to the reservoir for a timed step before the last pMOS
took it to VDD, and on the fall a pMOS joined it to the reservoir before the
last nMOS took it to 0 V, so that in steady state ``cb`` draws about half its
charge from VDD. The reservoir was a MOS capacitor of 1.7 pF (five times
``cb``, so that it keeps about 0.69 of its level's error a search, against
0.82 for the 3.5 pF first planned) with an nMOS on ``iso`` that empties it in
power-down. Floor: about -0.57 pJ gross on 355 fF, less the step switches'
and the step timer's gates, about -0.35 pJ net. The circuit is kept on the
branch ``stepped_cb`` (1ae93cd), not on main.

- Energy bench at tt on the extracted array, with the reservoir started at
  0.70 V and its clamp off so that the two warm-up searches leave it near
  its level (design run of 1ae93cd): 4.23 pJ against 4.38 pJ, ``cb`` driver
  1.27 pJ against 1.37 pJ. The reservoir fell from 0.91 V to 0.80 V over the
  window, so it had not settled. The line is long and resistive and its
  reset gates couple to the segments that they pull down, so the step
  recovers less than a lumped 355 fF would give.
- Cost on the one-cycle loop, search bench at ss_cold: the step and its
  timer delay ``cb``'s rise after ``sen_d`` falls, and a first cut whose
  falling step was too long still held ``cb`` above 10% of the supply 0.27 ns
  after ``sen_d`` rose, which delayed the chain. With the
  kept cut, whose falling step is shorter, the search bench at ss_cold
  (design run of 1ae93cd, the reservoir filling from 0 V after the wake-up)
  gave a fall half of 1.41 ns against 1.12 ns, a rise half of 5.12 ns
  against 5.01 ns and a loop of 7.04 ns against 6.66 ns, with 0 errors and
  a capture margin of 1.04 ns.

The loop had 0.05 ns of slack at ss_n40C_1v60 (flow bench of the CI run of
d985277), so a loop that is about 0.4 ns longer breaks the row
``flow_loop_slack``, which is met, to gain 0.15 pJ on a row that stays out
of reach. In area the reservoir takes 200 um2 of MOS capacitor and the
driver 27 more devices, beside an array of 6800 um2. Attempt 4 was not kept.

*Attempt 5, wire and timer trims.* The word's ``pu`` rail moved 0.345 um
from the vdd rail instead of 0.14 um, and the X route was drawn at minimum
width along its pads (Bitlines moved toward the ``cb`` stack, below, gives
the trim that was not kept); the timer column lost the unused half of its
search-line driver. Floor: about -0.2 pJ for the wire, as the design review
(G6) counted it, and -0.06 pJ for the timer. Energy bench at tt on the old
preset: 4.274 pJ before, 4.236 pJ with the wire trims (design run of
df35ea1, ``pu`` from 17.2 fF to 13.6 fF a word), 4.239 pJ with the timer
driver alone (design run of a1a58f7, timer column 0.184 to 0.141 pJ). The
search delay at ss_cold went from 4.059 to 4.039 ns with the wire and to
4.063 ns with the timer driver, the loop from 6.660 to 6.654 and 6.671 ns;
the array grew by 0.065 um in height. Both were kept.

*Attempt 6, a 16-stage replica (kept).* The replica row lost four of its
20 stages, and the first stage of ``done_delay`` stands in for them: its
pMOS went from W = 0.84 um, L = 0.4 um to W = 0.42 um, L = 1.0 um, which
holds ``done_n`` about 0.55 ns longer at ss_cold, and its nMOS from 0.42 um
to 0.84 um, so ``done_n`` still rises soon after the reset. Floor: about
-0.07 pJ, four stages' share of ``tl`` and of the reset gates on ``cb``.
Energy bench at tt on the extracted array (design run of 30612e3): 4.158 pJ
against 4.303 pJ, more than the floor because ``tl`` and ``cb`` also lost
the four stages' wire. Word bench at ss_cold and 1.45 V, 30 fixed-seed
samples (design run of 11cc78f): 0 errors, capture margin 1.13 to 1.52 ns
against 0.90 to 1.38 ns. Search bench on the extracted array (design runs of
30612e3): at ss_cold a delay of 4.002 ns against 4.037 ns, a capture margin
of 0.925 ns and a loop of 6.631 ns against 6.651 ns; at ff_hot a capture
margin of 0.451 ns against 0.490 ns (the row's least is 0.3 ns) and a loop
of 5.573 ns. The array is 16 um narrower, four cells of 4.00 um. Kept.

*Attempt 7, equalised search lines (not kept).* A changing key bit first
joined its ``sl`` and ``slb`` for a short pulse and then drove them from
mid-rail, so that each line draws half its swing from the other: a delayed
copy of the key, an XOR and one nMOS a bit, 40 devices in each bit's driver against
16. Floor: about -0.42 pJ gross and -0.12 pJ net of the XOR and the
equaliser's gates, on the twelve keys' changing bits. Energy bench at tt on
the extracted array (design run of e74a84d): 4.276 pJ against 4.303 pJ.
The search lines are short and lightly loaded beside their drivers' own
gates, so the share they gave back was small. Search bench on the extracted
array (design runs of e74a84d): at ss_cold a delay of 4.037 ns, unchanged,
a loop of 6.647 ns and a capture margin of 0.959 ns; at ff_hot a capture
margin of 0.489 ns and a loop of 5.584 ns. The skew sweep at ff_hot, which
the key's later edge puts at risk, was not run to its end. For -0.03 pJ,
24 more devices for each key bit and an unfinished skew proof, attempt 7 was
not kept; the schematic and its generator are on the branch ``equalise``.

*Status:* the row stays pending. On the specification's case, with the
trims of attempt 5 and the replica of attempt 6, the figure is 4.16 pJ (CI
run of c7432e1), against 4.30 pJ with the trims alone (CI run of accec32);
the best figure on the bench as it stood before G4 was 4.24 pJ (CI run of
efda6b1).

Operating point of the whole macro
----------------------------------

*Run:* smoke, energy and retention benches at tt and ff_hot.

With the transmission-gate cell the operating point of the whole macro fell
back to gmin stepping, and the energy and retention runs had not finished
after 30 minutes. The benches now start the transient from their initial
conditions (``uic``): the stored bits come from ``.ic``, every other node
starts at 0 V, and the first request is accepted 15 ns later, after the rails
and the cleared segments have settled. Measures that look for the first edge
skip that settling time.

Key arriving after sen at ff_hot
--------------------------------

*Run:* ``make skew`` at ff_hot, stored 0x0001, searched 0x0001 and 0x0000
twice, keys delayed 0.3 ns behind ``sen``.

The two searches for 0x0000 both matched word 0. At ff_hot the timer
column with a two-inverter buffer raised ``sen_d`` about 0.1 ns after the
search lines had settled, so a key bit 0.3 ns late was still on its old value
when stage 0 fired, and the segment could not fall again. Skews from -0.3 to
+0.2 ns at ff_hot and the whole sweep at tt gave no false match.

*Fix:* two more inverters in ``timer_buffer``, with L = 0.5 um, hold ``sen_d``
back further at every corner. This adds to the search delay, which has
room below its limit.

Weak header stage too weak
--------------------------

*Run:* wake-up bench at tt.

With a 4 um weak stage, VDDP was still 830 mV below VDD when the main stage
turned on one cycle later, so the main stage took most of the in-rush: 4.5 mA
at tt and 6.0 mA at ff_hot, against the stretch limit of 5 mA.

*Fix:* a 16 um weak stage, which charges VDDP within the cycle.

Instance nodes past the 100th
-----------------------------

*Run:* search and energy benches at tt, after the replica moved into the
array.

No search finished: every X node and pull-up rail in the array sat near
0.8 V and the replica never fired. The array had grown to 102 ports with
``vdd`` and ``vss`` last. ngspice 45 reads a node past the 100th on an
instance line as a parameter expression when a parameter of that name
exists, and every deck has the parameter ``vdd``, so the array's supply
became a new floating node. A two-resistor deck shows it at 101 ports
and not at 100, and not with another parameter name.

*Fix:* ``vdd`` and ``vss`` are the first ports of ``pulkey_array``.

Coarse time step in the word bench
----------------------------------

*Run:* word bench at ss_cold, with the second-cut cell.

With a maximum step of 200 ps the word's match flag came 0.75 ns later
than with 50 ps, and the capture margin moved in steps of 0.2 ns. The
word bench and the array bench have only source edges and no
co-simulated events to hold the step down, unlike the macro benches.

*Fix:* both benches cap the step at 50 ps. The macro benches keep 50 ps
(search, energy), 200 ps (smoke, pattern, skew, wake-up) or 500 ps
(retention).

VDDP at the start of a bench
----------------------------

*Run:* wake-up bench at ss_cold.

Every bench now starts from reset, in power-down, with every node at 0 V
but the stored bits. VDDP was still 0.48 V when the weak header stage first
turned on at 5 ns: the supply's step at the start of the run couples VDDP
up through the drain junctions of the 400 um main stage (0.72 V at ss_cold
in the first nanosecond), and only leakage drains it. The in-rush of the
wake after reset is therefore measured from VDDP near half the supply at
ss_cold, not from 0 V, and the bench prints VDDP at each weak enable so
you can see it.

*Fix:* the wake-up bench holds VDDP at 0 V with a switch through the
supply's step and lets go at 2 ns, 3 ns before the weak enable; the switch
stands for the leakage that empties VDDP in a long sleep. A ramp of the
supply was not tried.

*Status:* design runs of a1a58f7: VDDP -0.009 to 0.025 V at the first weak
enable, the wake after reset 22.0 to 24.1 ns and its in-rush 0.91 to
2.25 mA, against 0.91 to 2.26 mA from the half-charged start (CI run of
d985277). The other benches still start with VDDP coupled up, and measure
only after their wake.

Self-timed loop at ss_cold
--------------------------

*Run:* search bench at ss_cold, on the extracted array (attempt 1 of 3).

The macro's part of the loop, from the ``sen`` pin rising to ``done_n``
rising again, was 6.75 ns in the CI run of efda6b1, against the 6.5 ns of
the project's own row. A ``done_delay`` that delays only the falling edge
(a fast and a slow inverter into a NAND, so the end of the reset skips the
L = 0.5 um stage) gave 6.84 ns: the reset half fell only from 1.41 ns to
1.38 ns, while the capture margin grew from 1.00 ns to 1.06 ns and the
search delay did not move. The reset half is set by the slow rise of the
replica's ``match_sense`` (a weak hvt pull-up at L = 0.5 um) and the
``cb`` wire, not by the strobe delay.

*Status:* not kept; the row stays open. A replica sense with a stronger
pull-up, sized apart from the words' sense, is the next attempt.

*Runs:* search bench at all five corners and energy bench at tt, on the
extracted array (attempt 2 of 3; design runs of this change, against
runs of 97418ea); word bench at ss_cold, 1.45 V, 30 samples.

Saved waveforms of the search bench split the reset half. At ss_cold,
from the ``cb`` pin rising: ``sen`` falls 0.07 ns later (the sequencer),
``sen_d`` 0.30 ns after that, the hold inverter and NAND of ``cb_driver``
take 0.19 ns, its last stage raises the array's ``cb`` in 0.30 ns, the
replica's last segment falls 0.19 ns later, and the sense and strobe delay
take 0.36 ns. The replica's sense was slow only at sf_cold, where the weak
hvt pull-up took 0.58 ns against 0.13 ns at ss_cold. The changes:

================  ======================  ======================  ==========================================
cell              device                  before                  after
================  ======================  ======================  ==========================================
``done_sense``    pull-down               ``match_sense``'s       nMOS W = 0.84, L = 0.15 um, as before
``done_sense``    pull-up                 hvt W = 0.42, L = 0.5   standard pMOS W = 1.26, L = 0.15 um
``done_delay``    first stage, nMOS       L = 0.5 um              L = 0.15 um: the rising ``done_n`` is not held
``done_delay``    first stage, pMOS       L = 0.5 um              L = 0.4 um: pays part of the loop from the margin
``cb_driver``     hold inverter, pMOS     W = 0.84 um             W = 1.68 um
``cb_driver``     NAND stack              ``cb`` on top, 1.5 um   ``holdb`` on top at 3.0 um, ``cb`` below at 1.5 um
``timer_buffer``  NAND pMOS on ``sen``    W = 0.84 um             W = 2.52 um
================  ======================  ======================  ==========================================

The late input of the NAND, ``holdb``, now sits next to its output, so the
stack below is already empty when it rises; the ``cb`` pin sees the same
1.5 um as before. The last stage of ``cb_driver`` and the ``cb`` wire are
unchanged.

=======  ================  ===============  ===============  ===============  ==============
corner   loop_ns           reset_ns         margin_ns        delay_ns         capture_errors
=======  ================  ===============  ===============  ===============  ==============
tt       4.68 to 4.06      1.19 to 0.67     0.63 to 0.59     2.55 to 2.57     0 and 0
ss_cold  6.75 to 6.41      1.41 to 1.05     1.00 to 0.95     4.01 to 4.04     0 and 0
sf_cold  6.61 to 5.74      1.75 to 0.90     0.96 to 0.90     3.61 to 3.64     0 and 0
fs_hot   4.08 to 3.67      1.00 to 0.60     0.56 to 0.51     2.29 to 2.31     0 and 0
ff_hot   3.47 to 3.09      0.88 to 0.52     0.48 to 0.45     1.92 to 1.93     0 and 0
=======  ================  ===============  ===============  ===============  ==============

The energy at tt is 4.25 pJ against 4.24 pJ in the CI run of efda6b1,
whose cells are those of 97418ea: ``cb`` driver 1.21 to 1.25 pJ, timer
buffer 0.29 to 0.30 pJ, sense 0.07 to 0.06 pJ. The word bench gave 0 errors
in 30 samples, with ``done_n`` at least 0.96 ns behind the flag (1.07 ns in
the CI run of efda6b1). The search delay grew by 0.01 to 0.03 ns, from the
wider gates on the NAND output in ``timer_buffer`` and on ``sen_d``.

Two things to know. The ``done_n``-to-``cb`` turnaround of the bench moved
from 0.29 to 0.39 ns between runs at ss_cold with the co-simulation's time
steps; the 6.41 ns run had 0.38 ns. ngspice printed ``XSPICE time is behind
vtime`` in the ss_cold run (at 30.5 and 40.0 ns) and in the tt run (at
38.4 ns, between ``done_n`` falling and ``cb`` rising). And at sf_cold
``done_n`` now rises 0.29 ns before ``match_n0`` has risen again, since the
words keep their weak sense; the sequencer reads the flags only at the
falling ``done_n``, so this costs nothing, but ``ready`` no longer means
that the flags are high.

Not run with this change: the pattern, smoke, wake-up, retention and skew
benches, and the array's own bench (``benches/array.sp``), which still
senses the replica with ``match_sense``.

*Status:* kept. CI run of 7b177d5, with the bench's logic delayed past its
largest step: loop 3.19 to 6.33 ns, margin 0.44 to 0.90 ns, so
``macro_loop`` is met at every corner and has left the pending list.

Lost step in the co-simulation at sf_cold
-----------------------------------------

*Run:* wake-up bench at sf_cold, on the extracted array (CI run of 6b6a203,
and again in a run of its own).

The bench gave 2 errors: the second search after power-down was reported
late, and the lost cycle pushed the program past its 320 ns deadline. The
error was first put down to the pins settling from their initial conditions
in the first 0.2 ns; that was wrong. In the same run ngspice printed
``XSPICE time is behind vtime`` once, at 50 ns: the analog solver stepped
back behind a time that the co-simulated logic had already reached. Word 0's
flag fell at 129.1 ns, 4.1 ns after the search edge. Two reruns of the same
deck to 175 ns, one saving more nodes and one with debug prints in a copy
of the bench program, printed the message at 50 ns and again at 140 ns, and
reported every search up to 155 ns on time; their waveforms show ``done_n``
falling about 4.8 ns after each search edge and rising 2 ns later, within
every cycle. Which lost step makes the late report in the full run is not
found yet.

ngspice's ``d_cosim`` code model prints this message when a step that the
solver accepts does not lie past the time that the logic has already run to;
the logic has no way back, so from there the two sides of the run disagree
and its result is not a result of the circuit. In the CI run of eea331b
the message stands in 11 macro run logs (energy at tt; pattern at sf_cold,
ss_cold and tt; search at fs_hot, sf_cold and tt; smoke at tt; wake-up at
sf_cold, ss_cold and tt); only the wake-up run at sf_cold gave errors.

*Cause:* the logic's outputs left ``d_cosim`` 10 ps after each logic event,
and every step of the solver is up to 200 ps long. When the logic changed an
output within a step, the model cut the step short at the event and
dropped the input events queued for the rest of it. By the model's source,
it prints the message above only when a step that ends at or before the
logic's time is accepted, that is, when the solver shortened such a cut
step again. How a dropped event
turned into the late report was not traced: the reruns show that a change
of the time points alone moves or hides it.

*Fix:* each bench delays the logic's outputs by its largest step plus 10 ps
(60 ps in the search and energy benches, 210 ps in the smoke, pattern, skew
and wake-up benches, 510 ps in the retention bench). A step then always
ends less than the delay after an output change, so the model never cuts a
step, and the output still reaches the pins at the logic event plus the
fixed delay, as a flop's clock-to-output would. A check after every
co-simulated run (``benches/cosim_check.py``) counts the model's messages of
a lost or shifted event in the run's log and prints ``cosim_faults``, which
rows of the project's own hold to 0 for every bench. The wake-up deck at
sf_cold with a 250 ps delay gave 0 errors and no message (design run).

The longer delay brought a new fault at the start: ``d_cosim`` starts every
output low and sends the program's first values only after its delay, so
for the first 210 ps both header stages were on and ``iso`` and ``cb`` low.
In the wake-up bench at sf_cold VDDP was already at 0.91 V at the first
weak enable and the in-rush after reset rose from 0.93 to 1.73 mA (design
run). The bench program now sends the four pins that rest high (``cb``,
``hdr_weak_n``, ``hdr_main_n``, ``iso``) as their complements, and the
harness drives them through kit inverters, so every pin starts at its
reset level.

A larger truncation tolerance (``set xtrtol=7``, ngspice's default for a
circuit without XSPICE devices) was tried with it to shorten the runs: the
pattern run at tt took 18 minutes instead of 29 with 0 errors, but the search
delay at tt moved from 2.549 to 2.581 ns (1.3%) and the wake-up time at
sf_cold from 23.82 to 24.28 ns (1.9%), against the 1% allowed for a change
of step control (design runs). It was not kept.

*Status:* mended. CI run of 7b177d5: 0 wake-up errors at every corner,
and 0 ``d_cosim`` messages in every co-simulated run.

Model stage delay without the drawn wires
-----------------------------------------

*Run:* model bench at tt, design runs, against the transistor search on the
extracted array in the same bench.

The first block deck took the schematic word and replica with only the
lines' loads from the extracted array (search lines, ``cb``, chain head,
timer line). Its chain was 25% faster than the drawn one: 16 stages took
1.47 ns against 1.83 ns, and the 20 replica stages 1.73 ns against
2.26 ns. The model's search delay came to 2.17 ns against the transistors'
2.56 ns (15% low), and its ``done_n`` to 2.59 ns against 3.12 ns. The word's
own nets carry drawn wire that the schematic has not: about 1.0 fF on each
X, 0.5 fF on each S, 0.6 fF on each segment and 17 fF on the ``pu`` rail,
beside a few fF of gates and junctions on each of them.

*Fix:* the bench copies the schematic cell and replica stage with each inner
net's mean wire load from the extraction (word 0 and the replica row) as a
capacitor to ground, and the word and replica rows onto those copies. The
model's search delay is now 2.577 ns against 2.558 ns (0.7%), and its
``done_n`` 3.078 ns against 3.125 ns (1.5%).

Zero-volt ammeters in the model's block deck
--------------------------------------------

*Run:* model bench at tt, design run.

The block deck feeds the search-line drivers and the timer column through
the header and reads each one's current in a zero-volt source between
``vddp`` and its rail. Written as ``vkeys vkeys vddp 0``, the operating
point failed (gmin and source stepping, a singular matrix at a driver's
body node) and ngspice stopped with a time step too small.

*Fix:* the sources are written ``vkeys vkeys vddp dc 0``. The deck then
converges, and the bench fails on the error line if it ever does not.

Planted chain fault at twice the length
---------------------------------------

*Run:* word bench at ss_cold and 1.45 V, 30 samples, on a patched copy
(design run).

With the word cell's chain nMOS (MEP) at twice its length, L=0.30, the word
still beat its replica in every sample: 0 errors, margin 0.24 to 0.63 ns.
The stage delay is set mostly by the segment pull-up, so the slip did not
fail the row it was planted against.

*Fix:* the planted fault is the one-digit slip L=0.50, which gives 2 errors
in every sample (margin -0.76 to -0.34 ns) and moves the model's delay error
to 39%.

Wake-up measures in a control block
-----------------------------------

*Run:* wake-up bench at tt, design run.

To write its waveform for the datasheet, the wake-up bench ran its
transient from a control block. Its four measures written with ``par()``
then lost their vectors, and ngspice in batch mode evaluated every measure
a second time after the block, where the ``param`` measures printed
``failed``; the sign-off keeps the last value printed.

*Fix:* the measures take the node voltages and the supply current without
``par()``, and the block ends with ``quit`` (and ``rusage all`` for the run
time). The rerun at tt gave the earlier figures exactly, and the CI runs of
0018f82 and 20dc5bf gave them at every corner.

Sequencer timing in the stock flow
----------------------------------

*Run:* flow bench (``flow/run.sh``), routed sequencer timed at
ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 with a 5% derate (CI run of
08ccd3a, and a design run on the sequencer before F8).

Before F8, ``ready`` was decoded straight from ``done_n``, so its path
arrived about 9.9 ns into the cycle and the worst setup slack was -2.86 ns
at the slow corner. The loop of F7 missed by 4.68 ns there: clock to
``sen`` 2.55 ns, ``done_n`` falling to ``cb`` 2.70 ns and ``done_n``
rising to the clock flops 2.90 ns, with the macro's 6.33 ns. Sampling
``done_n`` in one flop (F8) brought the loop slack to -2.48 ns and the worst
setup slack to -1.79 ns, and met hold (0.22 ns). It made the C2 check worse,
from +0.23 to -1.07 ns at the slow corner and from -0.07 to -0.43 ns at the
fast corners, because each ``mkey`` bit now passes the 2:1 key slot mux
that ``sen`` does not. The stock repair does not add delay to ``sen`` while
that path misses its loop budget.

*Attempt 1, sen held behind mkey.* After its repair, the flow's CTS
step puts buffers on ``request_phase``'s way into ``sen``'s gate until the
C2 check has 0.1 ns at both corners, and keeps them from later repair; the
output ports lose their buffers (design run of the flow bench on flow2).
Ten ``buf_1`` closed C2, but each costs about three times as much at the
slow corner as at the fast one, where the gap is widest:

==============  =========  =========  =========  ==========  =========
figure          before     attempt 1  attempt 2  attempt 3   unit
==============  =========  =========  =========  ==========  =========
setup slack     -1.79      -3.82      -1.16      -2.60       ns
hold slack      0.22       0.21       0.24       0.24        ns
C2 slack        -1.07      +0.12      -1.16      +0.05       ns
violations      0          0          0          0
loop slack      -2.48      -4.55      -1.08      -2.63       ns
clk to sen      2.84       5.02       1.93       3.48        ns
done_n to cb    2.22       2.13       1.38       1.38        ns
done_n to regs  0.89       0.87       1.24       1.24        ns
==============  =========  =========  =========  ==========  =========

Slacks are the worst of the three corners, the loop and its parts are at
ss_n40C_1v60 (each part with the 0.2 ns setup uncertainty). Not kept.

*Attempt 2, the loop's paths shortened.* The tree builder balanced every
sink, 0.8 ns after the ``clk`` port and 0.6 ns after ``done_n``'s port at
the slow corner, and hung the logic that takes ``done_n`` as data below its
buffers. After the tree, the flow now moves ``done_phase``, a copy of it
that drives ``cb`` alone and ``done_n``'s logic pins onto ``done_n``'s port
net, and ``request_phase`` onto the ``clk`` port's net. The match flags are
captured high for a match, so every ``done_n`` flop resets to 0 and the tree
needs no inverter. ``sen`` has a select of its own, the same cell as each
``mkey`` bit's, and ``cb`` an XNOR of its own; only the inputs keep their
port buffers, as ``rst_n`` without one was delayed by hold repair past the
falling-edge flops' recovery. Without the delay of attempt 1 (design run
on flow2), the loop missed by 1.08 ns, but C2 by 1.16 ns: ``sen`` now
rises from ``request_phase`` at the ``clk`` port, while a key slot flop on
the tree changes its ``mkey`` pin 1.6 ns after its own clock. Not kept, as C2
guards against false matches (R4) while any loop miss only makes searches
at ss_cold late.

*Attempt 3, both.* Attempt 2 with the delay of attempt 1, a
``clkdlybuf4s50_1`` first and then ``buf_1`` cells (design run of 4a580d6,
``flow/run.sh``). C2 is met by 0.05 ns at ff_n40C_1v95, 0.09 ns at
ss_n40C_1v60 and 0.13 ns at ff_100C_1v95. ``sen`` now waits on the key
slot flops, whose ``mkey`` paths run 2.4 ns after the ``clk`` port at the
slow corner; the 0.2 ns uncertainty and the 5% derate of the check add
0.6 to 1.0 ns there. The worst setup paths are ``sen`` and ``cb`` against
their loop budgets: ``sen`` from ``clk`` -2.60 ns, ``cb`` from
``request_phase`` -1.11 ns, ``sen`` from ``done_phase`` -0.99 ns, ``cb``
from its copy -0.68 ns, ``done_n`` to ``request_phase`` -0.21 ns and
``request_phase`` to ``done_phase`` (2 ns bound) -0.18 ns. Kept.

Between the attempts, a dozen more design runs of the flow bench tried
variants of attempt 3, none kept: ``request_phase`` left on the tree
(loop -3.19 ns), an inverting select (its set flops for the key slots are
0.55 ns slower), ``sen``'s select on the buffer of the latest ``mkey``
select, the repair run with ``sen``'s and ``cb``'s ``clk`` budgets set
aside, and no repair after global routing; with C2 met the loop missed
by 2.6 to 3.4 ns.

Two budgets of F7 are below what the kit's cells can do at
ss_n40C_1v60 with the derate. ``cb``'s 0.90 ns, less the 0.2 ns
uncertainty, is shorter than one flop's clock to output (0.72 to 0.82 ns
unloaded and with an ideal clock, OpenSTA on the Liberty file), and ``cb``
rises on a ``done_n`` flop and one gate. ``sen``'s 1.40 ns cannot hold
both the ``mkey`` paths and the C2 margin. Registering ``mkey`` after the
slot select, as proposed, would make sixteen more flops sample the launch,
which depends on ``done_n``: the split that F8 removed.

*Status:* C2 met (attempt 3, +0.05 ns at its worst corner); flow_setup_slack
still missed, -2.60 ns at ss_n40C_1v60 (-0.04 ns at ff_n40C_1v95, -0.12 ns
at ff_100C_1v95; the same in the CI run of 0018f82), and
the loop misses by 2.63 ns against 2.48 ns before. Attempt 2 shows the
price of C2: the loop would miss by 1.08 ns without it. Closing the setup
row needs a different split of the loop's budgets or a faster way from
``done_n`` to ``cb``.

One search a cycle at the slow corner
-------------------------------------

*Run:* flow bench (``flow/run.sh``), design runs on the sequencers of this
section before d744fee and on d744fee, timed at ss_n40C_1v60, ff_n40C_1v95
and ff_100C_1v95; gate-level run (``flow/gate_level.sh``) of the same routed
netlists; skew bench at ss_cold and ff_hot.

The sequencer of the section above took 3.48 ns from ``clk`` to ``sen`` at
the slow corner (the phase flop, a buffer, C2's delay cells and a select)
and 1.69 ns from ``done_n`` to ``sen`` falling through a flop's clock to
output, so its loop added up to about 12.6 ns: every back-to-back search at
ss_cold would come back ``late``. No bench showed it, as the co-simulated
RTL has no delays.

*Structure.* ``sen`` now rises through the kit's clock gate
(``dlclkp_4``) on ``clk``, whose latch takes the launch decision while
``clk`` is low. ``sen`` is one AND-OR of the gated clock and a flight flag
that the gated clock sets and a low ``done_n`` clears, so it falls through
that gate alone when ``done_n`` falls, or when ``clk`` falls where
``done_n`` fell while ``clk`` was high; ``cb`` is the same AND-OR inverted,
from a gate of its own. ``done_n`` reaches the clock gate's latch through one
AND-OR. ``request_phase`` and the flight flag are clocked by the gated clock,
so the clock gate's latch is the only sampler of ``done_n`` at a launch (F8).
The key is held by a latch open while ``clk`` is high; a key gate opens
while ``clk`` is low, for a search taken or waiting, once ``done_n`` is high
and the flight flag clear, and ``mkey`` follows the held key through a
select while it is open and a flop's copy once it closes. The flags are
encoded after they are sampled into the ``clk`` domain (H1).

*Attempt 1, one AND-OR and an inverter.* Synthesis made ``cb`` one
``a21oi`` that also drove ``sen``'s inverter and the key load, 32 fF at a
0.88 ns slew. The tree builder also followed the gated clock out through
that gate into the ``sen`` and ``cb`` ports and crashed (signal 11 in
``separateMacroRegSinks``); the flow now disables those pins while it builds
the tree, as it does for ``done_n``'s logic. Loop slack -0.81 ns at
ss_n40C_1v60 (``clk`` to ``sen`` 1.39 ns, ``done_n`` to ``cb`` 1.15 ns).
Not kept.

*Attempt 2, a gate each for sen and cb.* ``sen`` from an ``a21o_4`` and
``cb`` from an ``a21oi_4`` in a module of their own; the flow does not
resize the clock path that launches ``sen``, so the sizes are fixed in the
RTL. Loop slack -0.19 ns, but C2 (``mkey`` before ``sen``) -0.45 ns: the
key passed a latch whose input select waited on ``done_n``, 2.5 ns of logic
and a 0.9 ns latch at the slow corner. Not kept.

*Attempt 3, a key gate in front of latches.* The latches opened on the key
gate itself. The tree builder hung a two-level tree below the gate and the
latches' gate-to-output took 0.86 ns; C2 -0.79 ns at the latest launching
``done_n``. Not kept.

*Attempt 4, the select and its copy (kept).* ``mkey`` follows the key
through an AND-OR with a consensus term (no glitch while both data agree),
and ``current_key`` copies it as the gate opens. The tree builder's delay
buffers, which balanced every sink against the gated subtrees and took the
``clk`` tree to 1.8 ns, are turned off (``-delay_buffer_derate 0``). Two
traps met on the way: the key held by a latch open while ``clk`` was low
raced ``current_key``, which copies it as the key gate opens at the same
falling edge, and hold repair put 2 ns of delay cells between them, so a
search's key moved when the gate closed (the gate-level run flagged it);
the latch now holds the key through the low phase. A ``done_n`` buffer put
in the RTL was removed by the flow's buffer removal.

*Attempt 5, less load on done_n (kept).* The flow's loop still moved by
0.4 ns from one placement to the next at the slow corner, as ``done_n``, driven
by a ``clkinv_1`` in STA, carried 77 fF of pins and wire to eleven inputs:
its edge took 0.69 ns with a 0.93 ns slew. ``cb``'s gate went down to
``a21oi_2`` and the selects' inverse key gates to ``nand4bb_2``, one pair of
key gates now serves each byte of ``mkey``, and the floorplan keeps ``sen``,
``done_n`` and ``cb`` together on one edge.

The sequencer now loads a search's key as ``clk`` falls before the
search's edge, outside the energy bench's window, which opened at that edge
and would have lost the first key load, the one from all-low search lines.
The window now opens 5 ns earlier, at that falling edge, and still closes
after the tenth reset: 4.27 pJ at tt (CI run of d985277) against 4.25 pJ
before (CI run of 0018f82).

*Status:* flow bench, design run of d744fee: loop slack 0.05 ns at
ss_n40C_1v60 (clk to ``sen`` 1.06 ns, ``done_n`` to ``cb`` 1.41 ns,
``done_n`` rising to the clock gate with setup 1.06 ns), 3.53 and 3.55 ns at
the fast corners; setup slack 0.00 ns, hold 0.22 ns, crossing 0.75 ns, 0
violations; C2 0.28 ns at the slow corner against the skew bench's 0.93 ns,
0.16 ns at the fast ones against 0.40 ns. Measured against ``sen`` itself
the key of the latest launching ``done_n`` trails by 0.65 ns at the slow
corner, so the loop and C2 have little room, and the gate-level run's
headroom at ss_n40C_1v60 is 0.1 ns against the 1 ns asked for (pending).

Gate-level run of the new sequencer
-----------------------------------

*Run:* ``flow/gate_level.sh`` on the routed netlist of d744fee at
ss_n40C_1v60 and ff_n40C_1v95 (design runs).

Four traps stopped the first runs, each mended in the bench or the model, not
in the design:

- The bench presented its requests at the falling edge. The sequencer takes
  the key while ``clk`` is high, within the constraints' 2 ns after the rising
  edge, so the searched key was the one before. The gate-level and logic
  benches now present requests 1 ns after the rising edge.
- A ``sen`` that is unknown before reset reaches the clock gate left the model
  flagging misuse, and its unknown ``done_n`` kept the sequencer's ``sen``
  unknown, so neither recovered. The bench now holds reset from time zero, and
  a wait for ``ready`` ends when the model has flagged misuse.
- At ff_n40C_1v95 the model flagged the first search after every wake-up,
  because it held searches back to the tt wake-up time less the corner's own
  search delay. Each corner's parameters now carry that corner's wake-up time
  (CI run of 0018f82). At ss_n40C_1v60 the routed header flops then still
  started the wake 0.3 ns later than the search, against a bound that is the
  schedule's own time, so the model now judges a wake-up by the order of the
  headers and isolation alone.
- The model flagged every key that moves after ``sen`` rises. The macro
  takes a key up to 0.93 ns after ``sen`` at ss_cold and 0.40 ns at ff_hot
  (skew bench), and the key of a late ``done_n`` trails ``sen`` by up to
  0.65 ns at the slow corner, so the bench gives the model the corner's
  figure (``key_holdback``); the logic bench keeps zero.

*Status:* 60 back-to-back searches at each corner with 0 late and 0 errors;
headroom 0.6 ns at ss_n40C_1v60 against the 1 ns asked for (pending), 5.9 ns
at ff_n40C_1v95.

Bitlines moved toward the ``cb`` stack
--------------------------------------

*Runs:* Magic extractions of the drawn array (``signoff extract``) of
76084ec with the bitline columns moved, each net's wire capacitance summed;
no bench was run on them.

The wire trims in the design review, G6 (-0.2 pJ), begin with the
bitlines farther from the search lines. Between a cell's ``slb`` and the
next cell's ``sl`` lie ``blb``, the m2 pad of the ``cb`` contact stack and
the next ``bl``, so a bitline can only move toward that pad. At the least m2
spacing from the pad (``bl`` 0.085 um and ``blb`` 0.075 um farther from
their search lines), each ``sl`` lost 0.25 fF and each ``slb`` 0.32 fF, and
``cb`` gained 1.18 fF of its 161 fF. With the pad turned to 0.28 um across
and the bitlines 0.13 and 0.12 um farther, the figures were -0.37, -0.48 and
+2.47 fF. Both variants passed DRC and LVS. Since ``cb`` swings in every
search and a search line rises in about one search of four, the two cancel
to within 4 fJ a search (an estimate from the capacitances, not a bench).

*Fix:* the bitlines stay where they were. The 1.5 to 3 fF a line that was
hoped for needs the ``cb`` stack out of the gap between the bitlines, a new
cell plan.

Timer buffer at minimum length
------------------------------

*Run:* skew bench at ff_hot with the keys 0.40 ns after ``sen``, search bench
at ss_cold and word bench at ss_cold, 1.45 V, 30 samples, with the four
L = 0.5 um devices of ``timer_buffer`` at L = 0.15 um and the new
``timer_driver`` (design runs of 76084ec with both changes, not committed).

Both searches for 0x0000 matched word 0 at ff_hot (2 false matches), where
the buffer with L = 0.5 um found none at that skew (design runs of the skew
bench of d744fee). At ss_cold, against a design run of 76084ec as it is, the
search delay fell from 4.06 to 3.61 ns, so ``sen_d`` rose 0.45 ns sooner
after ``sen``. That hold-back is what the flow's ``key_sen_skew_flow`` takes
from the skew bench, and the row clears by only 0.28 ns at the slow corner.
The capture margin rose from 0.95 to 1.01 ns, the macro loop fell from 6.66
to 6.25 ns, and the word bench gave 0 errors.

*Fix:* the buffer keeps its L = 0.5 um devices; only the timer driver's
unused half is gone. That alone takes the energy bench at tt from 4.274 to
4.239 pJ, the timer column from 0.184 to 0.141 pJ (design runs of 76084ec and
a1a58f7). A shorter buffer would need the key to trail ``sen`` by less, in
the sequencer, and the skew bench and the flow's key lag rerun.

Array bench strobed by the replica alone
----------------------------------------

*Run:* ``signoff run signoff/pulkey_array.toml`` in a CI run of 9757da1, with
the 16-stage replica of Search energy above its limit, attempt 6.

``array_errors`` was 3 at every corner: the exact search of each of the three
searched words was counted as missed, with ``done_n`` falling 0.10 ns before
its flag at tt. The array bench read the replica through a ``match_sense``
cell like a word's, so its strobe had no ``done_delay``; with 16 stages the
replica is exactly as long as a word, and the macro's margin comes from
``done_delay``'s slow first stage, which stands in for the four stages taken
out.

*Fix:* the array bench strobes through ``done_sense`` and ``done_delay``, as
the macro does (``benches/make_array_bench.py``).

Planted faults missed after the 16-stage replica
------------------------------------------------

*Run:* the planted faults of ``signoff run signoff/pulkey.toml`` in a CI run
of 7983282.

``search_before_reset`` gave no logic failure: the logic bench set the
model's ``done_n`` time from a copy of an older equation, with 20 chain
stages and no replica stage, so with the 16-stage replica and the longer
``STROBE_NS`` its sweep of ``done_n`` across the ``clk`` edge landed about
1.5 ns early and never crossed it. ``word_chain_long_model`` gave no figure:
the model's block deck, with the slowed chain of the fault, failed its
operating point even under source stepping.

*Fix:* the logic bench scales the model by the model's own ``done_delay()``,
and the block deck starts from its initial conditions (``uic``), as the
macro benches do; the model's parameters at tt, ss_cold and ff_hot were
written again from it (``model_delay_error`` 1.65% at tt, CI run of
c7432e1, where both faults were caught).
