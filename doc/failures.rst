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

*Fix:* a precision of 10 ps in the sequencer and the bench program. The
steps back are shorter than one tick, which the shim accepts.
