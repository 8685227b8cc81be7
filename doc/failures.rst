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

*Run:* energy bench at tt, ten searches for stored keys, first cut.

The macro drew 4.54 pJ per search against a limit of 3 pJ. The split by
supply branch gave about 2.0 pJ through the header into the switched
periphery and about 2.5 pJ on the always-on rail. The ``cb`` line is the
largest single load on the always-on rail: 17 rows of reset gates, word
switch gates and wire come to about 430 fF, about 1.4 pJ a search where the
plan had budgeted 250 fF and 0.9 pJ. The transmission-gate compare also adds
a pMOS junction to every search-line load.

*Status:* first attempt, the row stays pending. The next attempts are a
smaller word switch and reset device load on ``cb``, and a search-line
driver sized to the heavier column.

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
