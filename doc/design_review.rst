Design review
=============

The plan was reviewed before design work began, and each fault found is kept
here with the test or run that covers it. The cases R1 to R9 came from the
first review of the plan, the cases C1 to C4 from a second one, the cases F1
to F10 from the review of the first cut, the cases P1 to P3 from one
reviewer's reading of the second cut's plan (the compare moved into the
pull-down of X) before it was designed, the cases G1 to G9 from the review
of the built macro, and the cases H1 to H5 from the review of the plan that
followed it. Results name the bench and corner that produced them; a
case whose run has not been made yet says so.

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
     - Energy bench at tt, extracted array, CI run of c7432e1, 16 random
       unique words behind two warm-up searches (G4): 4.16 pJ, of which
       search lines 0.99 pJ, timer column 0.12 pJ, timer buffer 0.31 pJ,
       ``cb`` driver 1.35 pJ, array 1.32 pJ and sense 0.07 pJ. Missed;
       pending, out of reach in this architecture (G6).
   * - R4
     - ``sen`` reaching a search-line driver before the key fires stage 0 on
       a stale M.
     - serious
     - Search lines change only while every segment is cleared; chain heads
       take ``sen_d`` from the timer column.
     - ``make skew``: stored 0x0001, searched 0x0001 then 0x0000, key-to-sen
       skew from -0.3 to +0.3 ns. First cut: no false match at tt; at ff_hot
       two false matches at +0.3 ns, fixed by a longer timer buffer. Second
       cut, extracted array, ff_hot: no false match from -0.3 to +0.3 ns (design run).
       With the replica's own sense and the resized ``cb_driver`` and timer
       buffer (cells of 7b177d5), extracted array: no false match and no
       other error from -0.3 to +0.3 ns at tt and at ff_hot, 0 ``d_cosim``
       messages (design runs).
   * - R5
     - A pMOS clamp on ``cb`` fed VDDP back through a VDDP driver.
     - serious
     - ``cb_driver`` sits on VDD, ``cb`` is held high in power-down, and no
       clamp pulls a VDDP-driven net to VDD.
     - Retention bench, design runs of 845f2cc: at ff_hot ``vddp_v``
       0.183 V and ``leakage_ua`` 0.534 uA; at fs_hot ``vddp_v`` 0.220 V and
       ``leakage_ua`` 0.304 uA. Leakage is within its 6 uA at both, but at
       fs_hot VDDP stands above the 0.2 V that it must stay below in
       power-down (read at 320 ns, the bench's end).
   * - R6
     - A late ``done_n`` let the next accept cancel a search; power-down
       during a write left a half-written word.
     - serious
     - Requests are accepted only when the sequencer can take them; a late
       search asserts ``late``, resets and accepts nothing in between.
     - ``logic`` bench (``tests/logic/run.sh``, Icarus, sequencer around
       the real-number model): power-down requested in every cycle of a
       write and of a search, 0 failures.
   * - R7
     - Wake-up took 50 ns.
     - serious
     - Main header stage at edge 1, ``iso`` released and ``ready`` at edge 2.
     - Wake-up bench, first cut: VDDP was 380 to 420 mV below VDD when
       ``hdr_main_n`` fell, because the search-line drivers fought the
       clamps. Closed by F5 below.
   * - R8
     - Replica only 15% longer than a word, under four sigma of mismatch.
     - serious
     - Replica of 16 stages, and a slow first stage in ``done_delay`` that
       stands in for four more (Design failures, Search energy above its
       limit, attempt 6).
     - Word bench, 30 samples at ss_cold 1.45 V, CI run of c7432e1, with the
       word's loads at the kit's gate charges: 0 errors, ``margin_ns`` from
       1.13 to 1.52 ns (0.90 to 1.38 ns with 20 stages, CI run of accec32).
       The drawn array's bench now strobes through ``done_sense`` and
       ``done_delay`` as the macro does (Design failures, Array bench strobed
       by the replica alone): capture margin 0.29 to 0.70 ns over the five
       corners, 0 errors, in the same run.
   * - R9
     - CI beyond its 30-minute aim.
     - moderate
     - Five-corner pattern only in ``signoff/pulkey.toml``.
     - Bench times in the datasheet. A whole ``signoff run`` takes longer
       than 30 minutes, because each macro run holds about 3.1 GB and at
       most six run at once on 8 cores: the CI run of 08ccd3a took 68
       minutes, and its macro benches 294 minutes of one core.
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
     - ``flow/constraint.sdc`` holds every ``mkey`` pin to settle no later
       than ``sen`` rises from the same ``clk`` edge: a zero-cycle
       ``set_data_check`` from ``sen`` to each ``mkey`` pin. ``sen`` has a
       select of its own, the same cell as each ``mkey`` bit's; after its
       repair the flow delays ``sen``'s rise with buffers on
       ``request_phase``'s way in, until the check has 0.1 ns at both
       corners.
     - Flow bench (``make flow``: stock ORFS on sky130hd, routed, timed with
       OpenSTA and a 5% derate), design runs. On the sequencer before F8:
       slack +0.23 ns at ss_n40C_1v60, -0.06 ns at ff_n40C_1v95 and
       -0.07 ns at ff_100C_1v95, with 0.2 ns of setup uncertainty. After
       F8 each ``mkey`` bit passes the 2:1 key slot mux that ``sen`` does
       not: -1.07 ns at ss_n40C_1v60 and -0.43 ns at the fast corners.
       The stock repair does not delay ``sen`` while its path misses the
       loop budget of F7. With the delay on ``sen`` (CI run of
       0018f82): +0.05 ns at ff_n40C_1v95, +0.09 ns at ss_n40C_1v60 and
       +0.13 ns at ff_100C_1v95, met. It costs the loop of F7 about 1.5 ns
       at the slow corner.
   * - C3
     - A user who searches every cycle cannot tell which requests were
       accepted or whose flags are shown.
     - serious
     - ``ready`` is high only when a request will be taken at the next
       edge, requests are held until then, ``valid`` marks flags, and the
       priority is write, search, power-down.
     - Bench programs hold each request until ``ready``. ``logic`` bench:
       400 cycles of random mixes of write, search and power-down, each held
       until taken, with every flag predicted from the written words, 0
       failures. While a search is outstanding ``ready`` is high for a search
       alone, so a write or power-down after a search is taken one cycle
       later than before F8.
   * - C4
     - A search finishing just before the edge is not flagged late and its
       reset is cut short.
     - serious
     - A search is accepted only if ``done_n`` has fallen and risen again
       by the edge; otherwise ``late`` is raised and ``cb`` stays high one
       more cycle.
     - Built into ``rtl/pulkey_seq.sv``; after F8 the next search is taken
       into a key slot and launched at the first edge at which ``done_n``
       has fallen and risen, so ``cb`` stays high until then. ``logic``
       bench: eight back-to-back searches with the model's ``done_n``
       falling 9.5, 10, 10.5 and 15 ns after ``sen``, 0 failures (flags,
       ``late`` and the edge that shows them). The planted fault
       ``search_before_reset`` (free once ``done_n`` fell) makes the bench
       fail.
   * - F1
     - ``done_n`` trailed ``match_n0`` by 0.17 to 0.35 ns; a kit flop needs
       0.35 ns of setup at ss_cold with sharp edges, and the co-simulated
       flop has none.
     - serious
     - A strobe delay (``done_delay``, two stages, the first with its
       pMOS at L = 0.4 um) after the replica's sense. The margin is paid from the loop of F7.
     - A kit ``sky130_fd_sc_hd__dfxtp_1``, clocked by ``done_n`` through a
       kit inverter, captures ``match_n0`` in the search bench at every
       corner (``capture_errors``) and the word's flag in the 30-sample word
       bench. Rows of the project's own: ``capture_margin`` at least 0.3 ns
       at every corner, and at least 0.8 ns at ss_cold and sf_cold. CI run of 7b177d5: capture_errors 0 at every corner, margin 0.44 to 0.90 ns (0.87 ns at sf_cold), 0 errors in 30 samples at 1.45 V with the flag at least 0.96 ns ahead of ``done_n``.
   * - F2
     - ``sen_d`` fell 1 ns after ``cb`` rose, so fired words fought their
       reset with the word switch open and emptied their pull-up rails.
     - serious
     - ``sen_d`` is the AND of the delayed timer line and ``sen``, so it
       falls within two gates of ``sen``; ``cb_driver`` raises the array's
       ``cb`` only while ``sen_d`` is low.
     - Energy bench at tt, extracted array: split by block and the lowest
       pull-up rail. CI run of 7b177d5: 4.25 pJ; lowest rail 0.95 V (word), 0.78 V (replica), so the rail sag remains (Design failures).
   * - F3
     - Each transient took TSTEP as its largest step; CI took 46 to 52
       minutes.
     - moderate
     - An explicit maximum step in every transient: 50 ps in the search,
       energy, word and array benches, 200 ps in the smoke, pattern, skew and
       wake-up benches, 500 ps in the retention bench.
     - At tt on the extracted array, against a 20 ps step: delay 2.532 against 2.515 ns, margin 0.634 against 0.630 ns, loop 4.574 against 4.576 ns, energy 4.332 against 4.332 pJ (design runs). In the
       word bench 200 ps moved the match flag by 0.75 ns (Design failures,
       Coarse time step in the word bench). Minutes of every run: ``make
       minutes`` after the sign-off. CI run of 7b177d5: 62 minutes on 8 cores, six runs at once; pattern runs about 30 minutes each, wake-up 16, energy 12, search 4; 286 minutes of one core in all, so the 30-minute aim is missed. Each co-simulated bench now delays the logic's outputs by its largest step plus 10 ps, which removed the lost steps of the co-simulation but not the time; a looser truncation tolerance (``xtrtol=7``) made the pattern run 18 minutes instead of 29, but moved the search delay by 1.3% and the wake-up time by 1.9% at tt and sf_cold, and was not kept (Design failures, Lost step in the co-simulation at sf_cold).
   * - F4
     - The wake-up bench slept 60 ns, so VDDP was half charged at the header
       enable.
     - moderate
     - Every bench starts from reset, which is the power-down state, with
       VDDP and the periphery at 0 V, and wakes through the staged sequence.
       The wake-up bench holds VDDP at 0 V through the supply's step, as a
       long sleep's leakage would, and lets go 3 ns before the weak enable.
     - Wake-up bench at every corner: the wake after reset from an empty
       VDDP and a wake after 60 ns of power-down, each with VDDP at its weak
       enable and its in-rush. CI run of efda6b1: VDDP 0.48 to 0.58 V at the first enable (Design failures, VDDP at the start of a bench); CI run of 7b177d5: VDDP 0.40 to 0.49 V at the first enable, wake-up 22.1 to 24.3 ns, 0 errors at every corner, after the lost step of the co-simulation was mended (Design failures, Lost step in the co-simulation at sf_cold). Design runs of a1a58f7: VDDP -0.009 to 0.025 V at the first enable, wake after reset 22.0 to 24.1 ns with in-rush 0.91 to 2.25 mA, ``wakeup_ns`` 22.1 to 24.3 ns (the wake after 60 ns), 0 errors at every corner. CI run of c7432e1: VDDP -0.009 to 0.024 V at the first enable, wake after reset 22.0 to 24.1 ns with in-rush 0.91 to 2.24 mA, ``wakeup_ns`` 22.0 to 24.2 ns, 0 errors at every corner.
   * - F5
     - The search-line drivers fought the power-down clamps while ``iso``
       was high (R7).
     - moderate
     - Each ``sl_driver`` takes ``iso`` and drives both lines low while it
       is high.
     - Wake-up bench at every corner prints the droop of VDDP below VDD as
       the main stage turns on. CI run of 7b177d5: droop 8 to 30 mV.
   * - F6
     - A plain ``make`` built only the cells.
     - minor
     - ``all`` is the default goal, and it builds the cells, the layout, the
       sequencer and the bench programs.
     - ``.ci/run`` on a clean clone runs ``make clean`` and ``make test``;
       ``make`` alone was run in the work tree.
   * - F7
     - Nothing timed the self-timed loop of a cycle.
     - critical
     - F1 and the energy attempts are budgeted against the loop: the macro's
       part may take 6.5 ns of the 10 ns cycle, which leaves 3.5 ns for the
       sequencer's clock to ``sen``, ``done_n`` to ``cb``, ``ready`` and
       setup.
     - Search bench at every corner prints ``reset_ns`` (``cb`` pin rising
       to ``done_n`` rising) and ``loop_ns`` (``sen`` pin rising to
       ``done_n`` rising); row ``macro_loop``. CI run of efda6b1: loop 3.47 to 6.75 ns, missed at ss_cold and sf_cold. With the replica's own sense (``done_sense``, Design failures, Self-timed loop at ss_cold), CI run of 7b177d5: 3.19 to 6.33 ns, met at every corner.
       Flow bench, CI run of 0018f82: loop slack -2.63 ns at
       ss_n40C_1v60 (``clk`` to ``sen`` 3.48 ns, ``done_n`` to ``cb``
       1.38 ns, ``done_n`` rising to the ``clk`` registers 1.24 ns), and
       -1.08 ns without C2's delay on ``sen``. ``cb``'s 0.90 ns and
       ``sen``'s 1.40 ns budgets are below one kit flop and the C2 margin at
       that corner; missed, with ``flow_setup_slack`` pending after three
       recorded attempts (Design failures, Sequencer timing in the stock
       flow).
   * - F8
     - ``ready`` and the next state were decoded straight from ``done_n``,
       which is asynchronous to ``clk``, into 12 registers (state, power
       controls, key, flags, write data); a ``done_n`` edge near ``clk``
       could split them.
     - serious
     - ``done_n`` reaches the D input of two flops, and at any edge only
       one of them sees it: ``request_phase`` when a search waits to
       launch, ``busy`` otherwise. ``ready``, the state, ``valid``,
       ``late`` and ``match`` are decoded from flops only, and the key of
       the launched phase is picked from a two-entry key slot. The loop
       keeps its single cycle: the sampling flop is the launch flop.
       ``mkey`` stays a select from ``request_phase``; registering it would
       add sixteen flops that sample the launch.
     - ``logic`` bench: ``done_n`` rising swept from 0.2 ns before to
       0.2 ns after a ``clk`` edge in 10 ps steps, four back-to-back
       searches at each step, 0 failures (no accepted search lost, flags in
       order, ``late`` and the showing edge as predicted, no pending search
       without ``busy``). Icarus has no metastability, so the split itself
       is shown by the cone count of a generic Yosys synthesis, not by
       simulation. Flow bench after F8 (design run): loop slack -2.48 ns
       at ss_n40C_1v60 against -4.68 ns before, worst setup slack
       -1.79 ns, hold slack 0.22 ns. With ``done_n``'s loop paths on its
       port net and ``sen`` held behind ``mkey`` (CI run of 0018f82):
       setup -2.60 ns, hold 0.24 ns, loop -2.63 ns; the setup row stays
       pending.
   * - F9
     - Reset turned both header stages on, so a reset with VDDP empty
       charged it through the main stage at once.
     - moderate
     - Reset enters the power-down state: ``iso`` high, both stages off,
       ``cb`` high.
     - ``make sequencer`` checks the four levels in reset; the wake-up bench
       reports the in-rush of the wake after reset at every corner.
       CI run of 7b177d5: in-rush 0.91 to 2.26 mA.
   * - F10
     - A planted fault that slows a block shared by the word and the
       replica moves both and fails no row; one timer stage left out only
       inverts ``sen_d``. Neither would test the model.
     - moderate
     - The planted fault ``word_chain_long`` slows the chain nMOS at the
       foot of the word's cell (MEP in ``pfcam_cell``, L=0.50 instead of
       0.15) and leaves the replica's stage as it is. It is entered twice,
       once against ``low_voltage_yield`` and once against
       ``model_delay_error``, since the model takes its stage delay from
       the schematic word. At twice the length (L=0.30) the yield row still
       passed: word bench, 30 samples at ss_cold and 1.45 V, 0 errors with
       the margin down to 0.24 to 0.63 ns (design run), so the slip planted
       is the one-digit one.
     - Design runs on a patched copy. Word bench, 30 samples at ss_cold and
       1.45 V: 2 errors in every sample, margin -0.76 to -0.34 ns. Model
       bench at tt: ``stage_ns`` 0.1167 ns before and 0.1783 ns after, the
       model's search delay 2.577 ns before and 3.565 ns after against the
       extracted transistors' 2.558 ns, so ``delay_error_pct`` (the worse of
       the flag's and ``done_n``'s errors) goes from 1.5% to 39.4%; the
       model's search program misses the hit (1 error). CI run of
       0018f82: both entries caught, ``low_voltage_yield`` with 2 errors in
       each of 30 samples and ``model_delay_error`` at 39.4%.
   * - P1
     - The second cut's energy budget multiplied its own terms wrongly;
       recounted, about 4.1 pJ before extraction.
     - critical
     - None found within the cell; the row stands pending with three
       recorded attempts (Design failures, Search energy above its limit).
     - Energy bench at tt on the extracted array. CI run of 7b177d5: 4.25 pJ.
   * - P2
     - At 1.45 V, ss, -40 C a search offered every 10 ns needs about
       10.4 ns of loop.
     - moderate
     - The macro is specified from 1.62 V; at 1.45 V only the word bench's
       20 ns cycle is claimed, and the sequencer refuses a request while a
       search is outstanding.
     - Word bench, 30 samples at ss_cold and 1.45 V, 20 ns cycle. The
       sequencer case of a request while busy comes with its testbench.
   * - P3
     - A reset in the middle of a search turns the header off while
       ``sen_d`` is high, so ``cb`` could never rise and fired segments would
       leak from their pull-up rails.
     - minor
     - ``sen_d`` has its own nMOS clamp on the always-on rail, gated by
       ``iso``, which reset raises; so ``sen_d`` falls and ``cb`` rises.
     - Not run: no bench resets the macro during a search.
   * - G7
     - The res and cap corners act on nothing: no netlist holds a kit
       resistor or capacitor, the drawn array's extracted wire (2689 fF) is
       the same at every corner, and resistance is not extracted. Wire is
       about a fifth of the chain delay, so the slow corner is optimistic.
     - moderate
     - As the smallest own check, the search bench at ss_cold is rerun by
       hand with every extracted capacitor of the array scaled to the kit's
       high-capacitance corner (``benches/scale_wire.py`` copies the run).
       The factor, 1.214, is the largest that the kit's cap_high corner
       (which ss_cold already loads) gives its metal finger capacitors drawn
       in li1, met1 and met2, the array's layers (1.13 to 1.21; the smaller,
       fringe-dominated ones the most). The datasheet note and a pending row
       whose reason starts with ``tool:`` are not written yet.
     - Search bench at ss_cold, 2689 fF scaled to 3265 fF, design run of
       845f2cc (its benches are those of 4e84f50), against the unscaled
       design run of 4e84f50, both with 28 fF on ``done_n``: delay 4.209
       against 4.028 ns, margin 1.035 against 0.998 ns, ``sen`` rising to
       ``done_n`` falling 5.244 against 5.026 ns, ``sen`` falling to
       ``done_n`` rising 1.179 against 1.122 ns, loop 6.915 against
       6.654 ns (``macro_loop`` allows 6.5 ns), 0 capture errors and 0
       ``d_cosim`` messages in both.
   * - G1
     - One search a cycle fails at ss_n40C_1v60 with the routed sequencer:
       ``clk`` to ``sen`` 3.48 ns through a phase flop, C2's delay cells and a
       select, ``done_n`` to ``sen`` falling 1.69 ns through a flop, about
       12.6 ns in all, so every back-to-back search would come back late.
     - critical
     - ``sen`` rises through the kit's clock gate on ``clk``; ``sen`` falls
       and ``cb`` rises from ``done_n`` through one gate each; the key is
       held through the low phase and reaches ``mkey`` through a key gate
       that opens once ``done_n`` is high (Design failures, One search a
       cycle at the slow corner).
     - Flow bench of the CI run of c7432e1, with the macro's halves of the
       16-stage replica: loop slack 0.28 ns at ss_n40C_1v60 (0.05 ns with
       the 20-stage replica, design run of d744fee), 3.55 and 3.57 ns at the
       fast corners; setup slack 0.00 ns (a latch's borrowed time), hold
       0.22 ns, 0 violations. Gate-level run of the same netlist: 60
       back-to-back searches at ss_n40C_1v60 with the model at ss_cold, 0
       late, 0 errors.
   * - G2
     - The flow's worst figure was ``sen`` falling from ``clk``, an edge that
       never happened; ``cb`` rising from ``clk``, ``sen`` rising and ``cb``
       falling from ``done_n``, and ``done_n`` falling into the ``clk``
       registers were false too.
     - serious
     - In the new structure ``clk`` falling does lower ``sen`` and raise
       ``cb``, and is timed. ``done_n`` rising cannot raise ``sen`` or lower
       ``cb`` (the flight flag is cleared while it is low), and the flight
       flag's rise never moves ``sen`` (the gated clock holds it high); both
       are false in ``flow/constraint.sdc`` with their reasons, as is the way
       from ``current_key`` to ``mkey``.
     - Flow bench: ``flow/sta.tcl`` prints each real edge of the loop at each
       corner (``loop:`` lines of the flow bench's log).
   * - G3
     - The loop was counted twice in one place and short in others: the
       bench's own turnaround inside ``macro_loop``, ``cb`` summed while the
       reset waited on ``sen``, an ideal ``done_n`` port without its 28 fF,
       and one crossing bound for every corner.
     - serious
     - The search bench prints the macro's halves at the ``sen`` pin with
       28 fF on ``done_n``; STA drives ``done_n`` with a ``clkinv_1``,
       weaker on both edges than ``done_delay``'s last stage; the loop is one
       sum per corner of the routed paths and the halves at the matching
       macro corner, and the crossing's bound is that corner's ``done_n``
       low width and rise path.
     - Search bench, design runs of 4e84f50: ``sen`` rising to ``done_n``
       falling 5.026 ns at ss_cold and 2.447 ns at ff_hot, ``sen`` falling to
       ``done_n`` rising 1.122 and 0.571 ns; the load moves the halves by
       0.10 and 0.15 ns at ss_cold. ``macro_loop`` now stands at 6.65 ns at
       ss_cold, over its 6.5 ns, and is on the pending list.
   * - G4
     - The energy bench's window opened at the first search after ``iso``
       fell, where every search line rises from all-low and every chain node
       starts at 0 V, on words whose low nibbles were all distinct, the least
       chain activity that unique data allows.
     - moderate
     - Two warm-up searches come before the window, and the preset is 16
       random unique words drawn with a fixed seed.
     - Energy bench at tt, extracted array, design run of 3862592: 4.38 pJ
       against 4.25 pJ before; search lines 1.00 pJ (1.15 before), ``cb``
       driver 1.37 pJ (1.25), array 1.45 pJ (1.32), with more firing stages.
       With the wire and timer trims, CI run of accec32: 4.30 pJ; with the
       16-stage replica too, CI run of c7432e1: 4.16 pJ, on the pending
       list.
   * - G5
     - The model and the floor count took 0.8 fF for a minimum gate.
     - moderate
     - The model bench swings each kind of gate on the array's lines in a
       gate deck of its own at the run's corner and loads the block deck
       with those charges; Design failures, Search energy above its limit,
       has the floor table term by term beside the measured split.
     - Gate deck at tt: compare 0.48 fF, reset 0.53 fF, word switch
       1.10 fF, chain head 1.49 fF. Model bench at tt, CI run of c7432e1:
       ``CB_PJ`` 1.20 pJ against the energy bench's ``cb`` split of 1.35 pJ
       in the same run, 11% short, so not within 5%: the
       block deck's ``cb`` load is a lumped capacitor, and it leaves out the
       charge that the segments falling under ``cb``'s rise draw through
       their coupling, which grows with the firing stages of random words.
       On the pending list. ``model_delay_error`` 1.65% in the same run.
   * - G6
     - Search energy of 3 pJ is out of reach in this architecture.
     - serious
     - The row stands unmet with its attempts; attempt 4 took ``cb`` in two
       steps through a half-supply reservoir (H3), and the wire was trimmed.
     - Attempt 4 (design runs of 1ae93cd, branch ``stepped_cb``): 4.23 pJ
       against 4.38 pJ at tt, for a loop 0.38 ns longer at ss_cold; not
       kept (Design failures, Search energy above its limit). Attempt 5, the
       word's ``pu`` rail off the vdd rail, a shorter X route and the timer
       driver without its unused half: -0.04 pJ and -0.035 pJ at tt on the
       old preset (design runs of df35ea1 and a1a58f7), kept; the bitlines
       could move only toward the ``cb`` stack, which gained what the
       search lines lost, and the ``cb`` stacks of mirrored cells were
       already shared. Attempt 6, a replica of 16 stages with a slower
       first stage in ``done_delay``: 4.16 pJ at tt (CI run of c7432e1)
       against 4.30 pJ, 0 errors in the 30-sample word bench, the loop at
       ss_cold 6.63 ns against 6.65 ns; kept. Attempt 7, ``sl`` and
       ``slb`` of a changing bit equalised before the drive: 4.28 pJ against
       4.30 pJ (design run of e74a84d) for 24 more devices a key bit, and
       its skew sweep at ff_hot not run to its end; not kept.
   * - G8
     - A newcomer could not set up from the README, and a chip team found
       no list of views and no pin loads.
     - moderate
     - The README lists every tool with what calls it, the run's memory and
       time, ``JOBS`` and the script tests; the datasheet has a Views table
       and the benches' pin drivers and loads.
     - Not run: no fresh machine was set up from the README alone in this
       change.
   * - G9
     - Stale figures that named no run.
     - minor
     - The datasheet's C2 paragraph is rewritten for the new structure with
       its run; R5 has its fs_hot run (above).
     - The README and datasheet tables, the delay and energy plots, R3 and
       R8 are regenerated from the CI run of c7432e1; the supply and wake-up
       plots name their design runs.
   * - H1
     - An encoder between the ``done_n`` capture and the ``clk`` registers
       would hand out the last search's flags with ``valid`` high at ss.
     - serious
     - ``index[3:0]`` is encoded from ``match``, after the flags are sampled
       into the ``clk`` domain; the crossing is timed against ``done_n``'s
       low width and its rise path at each corner.
     - Flow bench of the CI run of c7432e1: crossing slack 0.66 ns at
       ss_n40C_1v60 (bound 3.54 ns), 2.50 and 2.42 ns at the fast corners.
       Logic bench: the index is checked on every search, 12 of which match
       several words.
   * - H2
     - A gate-level run with one nominal delay cannot fail where the new
       structure can; ``clk`` falling is a real edge of the loop.
     - serious
     - The gate-level run steps the model's ``sen`` to ``done_n`` delay in
       0.1 ns steps until a search is late or wrong; the model flags a key
       that moves after ``sen`` rises, a ``cb`` still high when ``sen``
       reaches the chain and a ``cb`` pulse shorter than its reset.
     - Gate-level run of the routed netlist in the flow bench of the CI run
       of c7432e1: 60 back-to-back searches at each corner, 0 late, 0
       errors; at ss_n40C_1v60 the first late search comes 1.1 ns above the
       model's own delay, against a loop slack of 0.28 ns in STA, which adds
       the 5% derate, 0.2 ns uncertainty and a ``clkinv_1`` on ``done_n``,
       so the two do not agree within a step. The model takes a key up to
       the skew bench's figure after ``sen`` (Design failures, Gate-level
       run of the new sequencer). The 1 ns row is met (0.9 ns in the CI run
       of accec32, before the 16-stage replica).
   * - H3
     - The half-supply reservoir of a stepped ``cb`` is self-biased with no
       start-up row, and during the rising step the word switch and the reset
       nMOS are both partly on.
     - serious
     - An nMOS on ``iso`` empties the reservoir in power-down; the start-up
       row and R2's order at the step come with a stepped ``cb``.
     - Built and measured as attempt 4 on the branch ``stepped_cb``
       (1ae93cd): with the reservoir filling from 0 V after wake-up the
       search bench at ss_cold gave 0 errors, a fall half of 1.41 ns against
       1.12 ns and a loop of 7.04 ns against 6.66 ns. The stepped ``cb`` is
       not on main, so no start-up bench was written, and R2's order at the
       step and the reservoir's leakage in power-down were not run.
   * - NOR
     - A NOR-matchline reference is fair only at Pulkey's search delay at
       ss_cold, at its own cell pitch, and with its precharge line and driver
       counted as ``cb`` is.
     - check
     - The reference (``reference/``) has Pulkey's storage and search-line
       drivers, Pulkey's extracted wire per length scaled to its estimated
       2.40 by 5.24 um pitch, and a precharge driver scaled from
       ``cb_driver``; it is not drawn, and it has no replica or timer of its
       own.
     - ``energy`` bench at tt, CI run of c7432e1: 3.61 pJ against
       Pulkey's 4.16 pJ on the same words and keys, a ratio of 1.15 against
       the stretch goal of 0.5; ``reference_search`` at ss_cold: 0.88 ns
       against Pulkey's 4.00 ns, 0 errors. The precharge-free matchline
       saves nothing here: a NOR search swings every search line (2.17 pJ)
       and every mismatching matchline (1.23 pJ), but Pulkey's ``cb`` line
       (1.35 pJ), timer (0.43 pJ) and firing stages cost more.

Crossings
---------

Before the corners were taken as closed, the word bench (the schematic word
with the extracted array's wire loads, its replica, drivers, reset and
sense) ran once at each crossing of the specification's ranges, without
mismatch. Every search was correct, judged by the kit flop. The figures are
from design runs on the cells of 7b177d5 (the replica's own sense, the
resized ``cb_driver`` and timer buffer); each margin is 0.01 to 0.06 ns
below the run before those changes.

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply
     - Errors
     - Margin, ``done_n`` after the word's flag (ns)
   * - ss, -40 C, 1.98 V
     - 0
     - 0.54
   * - ss, 105 C, 1.62 V
     - 0
     - 0.68
   * - ff, 105 C, 1.62 V
     - 0
     - 0.51
   * - ff, -40 C, 1.98 V
     - 0
     - 0.36
   * - tt, -40 C, 1.8 V
     - 0
     - 0.52
   * - tt, 105 C, 1.8 V
     - 0
     - 0.54
   * - sf, 105 C, 1.62 V
     - 0
     - 0.58
   * - fs, -40 C, 1.98 V
     - 0
     - 0.40

The array bench and the macro benches were not run at the crossings.
