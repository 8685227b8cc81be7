Design review
=============

The plan was reviewed before design work began, and each fault found is kept
here with the test or run that covers it. The cases R1 to R9 came from the
first review of the plan, and the cases C1 to C4 from a second one. Results
name the bench and corner that produced them; a case whose run has not been
made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - R1
     - Replica compare gates tied to VDD join ``sl`` to ``slb``; M settles
       near 0.35 V and ``done_n`` never falls.
     - critical
     - No replica device joins two search lines. After C1 the replica M is
       fed from the timer column line alone.
     - Word bench, keys 0x0000, 0xFFFF and 0xA5A5, 30 samples at ss_cold and
       1.45 V: ``done_n`` fell on every search. The VDDP current after the
       lines settle was not measured.
   * - R2
     - Segments cleared one by one, each reset nMOS fighting a pull-up; the
       tail of a matching word survives a short ``cb``.
     - serious
     - A ``cb``-gated pMOS word switch feeds the 16 pull-ups of a word and
       opens on reset.
     - Word bench, 30 samples at ss_cold and 1.45 V: an all-match search
       followed by a bit-0 mismatch did not match. Not run at sf_cold; the
       reset charge is not reported.
   * - R3
     - Energy budget left out the drivers and the reset crowbar.
     - serious
     - Non-return-to-zero search lines, tapered drivers, mirrored rows share
       one ``cb`` wire.
     - Energy bench at tt: 4.54 pJ, 2.02 pJ through the header and 2.52 pJ
       on the always-on rail. Missed; pending.
   * - R4
     - ``sen`` reaching a search-line driver before the key fires stage 0 on
       a stale M.
     - serious
     - Search lines change only while every segment is cleared; chain heads
       take ``sen_d`` from the timer column.
     - ``make skew``: stored 0x0001, searched 0x0001 then 0x0000, key-to-sen
       skew from -0.3 to +0.3 ns. No false match at tt. At ff_hot two false
       matches at +0.3 ns, fixed by a longer timer buffer; +0.2 and +0.3 ns
       then gave none. The negative skews were not rerun after the fix.
   * - R5
     - A pMOS clamp on ``cb`` fed VDDP back through a VDDP driver.
     - serious
     - ``cb_driver`` sits on VDD, ``cb`` is held high in power-down, and no
       clamp pulls a VDDP-driven net to VDD.
     - Retention bench at ff_hot: ``vddp_v`` 0.00 V, 0.31 uA. Not run at
       fs_hot.
   * - R6
     - A late ``done_n`` let the next accept cancel a search; power-down
       during a write left a half-written word.
     - serious
     - Requests are accepted only when the sequencer can take them; a late
       search asserts ``late``, resets and accepts nothing in between.
     - Sequencer testbench: not built yet (listed in ``signoff/pending``).
   * - R7
     - Wake-up took 50 ns.
     - serious
     - Main header stage at edge 1, ``iso`` released and ``ready`` at edge 2.
     - Wake-up bench: 21.1 to 22.4 ns. VDDP was still 380 to 420 mV below
       VDD when ``hdr_main_n`` fell, not within 50 mV: the search-line
       drivers fight the clamps until ``iso`` falls. Still open and listed.
   * - R8
     - Replica only 15% longer than a word, under four sigma of mismatch.
     - serious
     - Replica of 20 stages.
     - Word bench, 30 samples at ss_cold 1.45 V: 0 errors, ``margin_ns``
       from 0.46 to 0.71 ns, sigma 0.07 ns.
   * - R9
     - CI beyond its 30-minute aim.
     - moderate
     - Five-corner pattern only in ``signoff/pulkey.toml``.
     - Bench times in the README. A whole ``signoff run`` takes longer than
       30 minutes, because each macro run holds 3.6 GB and only five fit at
       once.
   * - C1
     - Replica M nodes never discharge, so the replica runs ahead of a word
       whose M has just risen from 0 V.
     - serious
     - Each replica M is fed from the timer column line, which falls between
       searches, so it rises from 0 V on every search.
     - Pattern, search and word benches search the complement of a word
       before the hit: no miss in the pattern runs at five corners or in the
       30 word samples.
   * - C2
     - Nothing bounds the skew between ``key`` and ``sen`` out of the routed
       sequencer.
     - serious
     - Not built yet: the sequencer flow must constrain every ``mkey`` bit to
       arrive no later than ``sen``.
     - Listed in ``signoff/pending`` until the flow exists.
   * - C3
     - A user who searches every cycle cannot tell which requests were
       accepted or whose flags are shown.
     - serious
     - ``ready`` is high only when a request will be taken at the next
       edge, requests are held until then, ``valid`` marks flags, and the
       priority is write, search, power-down.
     - Bench programs hold each request until ``ready``; the sequencer
       testbench is not built yet.
   * - C4
     - A search finishing just before the edge is not flagged late and its
       reset is cut short.
     - serious
     - A search is accepted only if ``done_n`` has fallen and risen again
       by the edge; otherwise ``late`` is raised and ``cb`` stays high one
       more cycle.
     - Built into ``rtl/pulkey_seq.sv``; the testbench case with ``done_n``
       at 9.5 ns is not built yet.
