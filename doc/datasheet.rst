Pulkey datasheet
================

Pulkey is a 16-word by 16-bit binary content-addressable memory (CAM) hard
macro on SKY130 (sky130A, 1.8 V devices), with a SystemVerilog sequencer on
sky130_fd_sc_hd that runs it. You write a 16-bit word into any of the 16
words, and a search compares a 16-bit key with every stored word in one
10 ns clock cycle and returns a match flag for each word. A power-down mode
switches the periphery off and keeps the stored words.

The matchline is precharge-free. Each bit drives its own segment of the
word's matchline to the rail only when the bit matches and the segment before
it is high, so a word stops charging at its first mismatching bit and no line
is precharged and then discharged. Each cell has 14 transistors: 6T storage,
a compare network in the pull-down of the stage node, the chain nMOS on the
previous segment, the restore and pull-up pMOS, and the reset nMOS. Between
searches the control bit ``cb`` clears every segment, and a ``cb``-gated word
switch cuts the pull-ups of each word while it does. An all-match replica row
of 16 stages, drawn in the array, and ``done_delay``, whose slow first stage
stands in for four more stages, lower ``done_n`` after the slowest word can
have finished, and its falling edge captures the match flags.

The periphery (search-line, wordline and write drivers, and the timer column)
runs on VDDP, which a two-stage pMOS header (16 um weak stage, 400 um main
stage) switches from VDD. The bitcells, the ``cb`` driver and the match sense
stay on VDD. In power-down, clamps on VDD hold the wordlines, search lines,
the timer line and ``sen_d`` low.

Block diagram
-------------

::

            key[15:0]   sen            wl[15:0]   wdata[15:0] wen
                |        |                 |          |
          +-----v---+ +--v----------+ +----v----+ +---v---------+
   VDDP   |sl_driver| |timer column | |wl_driver| |write_driver |   switched periphery
          |   x16   | |timer_driver | |   x16   | |    x16      |
          |  (iso)  | |timer_buffer | |         | |             |
          +----+----+ +--+-------+--+ +----+----+ +---+---------+
               | sl/slb  | tl    | sen_d   | wl       | bl/blb
          +----v---------v-------v---------v----------v--------+
   VDD    | pulkey_array (drawn): 16 words of 16 pfcam_cell     |--> match_sense x16 --> match_n[15:0]
          |   and the replica row of 16 pfcam_replica on tl     |--> done_sense --> done_delay --> done_n
          +-------------------------^---------------------------+
                                    | cb <-- cb_driver (VDD), held until sen_d is low <-- cb
   VDD --[header: weak + main pMOS]--> VDDP     pd_clamp: wl, sl, slb, tl, sen_d held low while iso
          +---------------------------------------------------+
          | pulkey_seq (SystemVerilog, sky130_fd_sc_hd)       |  clk rst_n search key write addr data pd
          +---------------------------------------------------+  --> match[15:0] hit index[3:0] valid late ready

Views
-----

Only the array is drawn. The table gives every view of the macro and its
sequencer, and what does not exist yet. Generated views are under
``build/`` and are not committed.

.. list-table:: Views
   :header-rows: 1
   :widths: 20 14 36 30

   * - View
     - State
     - Where, and what makes it
     - Checked by
   * - Array layout (GDS)
     - drawn
     - ``build/layout/pulkey_array.gds``, drawn by Magic from
       ``cells/pulkey_array.tcl`` (``make layout``)
     - DRC (the kit's KLayout deck and Magic's rules) and LVS (Magic and
       Netgen) clean in the sign-off of the drawn array, CI run of c7432e1
   * - Array extraction
     - capacitance only
     - 2605 fF of wire (CI run of c7432e1) and no resistance, extracted by
       Magic;
       ``signoff extract signoff/pulkey_array.toml pulkey_array`` writes
       ``build/extracted/pulkey_array.spice``
     - simulated in every macro bench but the word bench
   * - Periphery, senses and header
     - schematic only
     - ``cells/*.sch``, netlisted by xschem into ``build/cells/*.spice``
       (``make cells``); no layout, and no wire of its own in any netlist
     - simulated on the schematic
   * - Macro layout (array with periphery and pins)
     - none
     -
     -
   * - LEF abstract
     - none
     - no pin positions or blockages are defined
     -
   * - Liberty timing view
     - none
     - the sign-off judges the specification's rows and has no Liberty; the
       timing tables here come from the benches
     -
   * - SPICE netlists
     - schematic and extracted
     - ``pulkey_macro`` in ``spice/pulkey_macro.spice``, with the word,
       replica and array levels in ``spice/`` (``spice/make_levels.py``), the
       cell netlists, and the array's LVS schematic
       ``build/spice/pulkey_array.spice`` (``make layout``)
     - simulated in the benches; the array's level by LVS
   * - Real-number model
     - written
     - ``model/pulkey_model.sv``, with parameters at tt in
       ``model/pulkey_model_params.svh`` (``make model``)
     - compared with the extracted transistors at tt (``model_delay_error``)
   * - Sequencer RTL and gates
     - written
     - ``rtl/pulkey_seq.sv``; mapped to ``sky130_fd_sc_hd`` by Yosys in
       ``build/rtl/pulkey_seq_hd.v`` (``make rtl``)
     - the RTL by Verilator's lint and by the logic bench around the model;
       no bench simulates the gates
   * - Sequencer routed layout
     - routed, not checked by LVS
     - ``6_final.gds``, ``6_final.odb`` and ``6_final.spef`` in
       ``build/flow/results/sky130hd/pulkey_seq/base`` (``make flow``)
     - timed by OpenROAD at three Liberty corners; the router's DRC markers,
       antenna violations and unrouted nets counted. The flow's ``make lvs``
       fails as installed, so no LVS; no KLayout or Magic DRC either

Pins
----

The macro's pins are driven and read by the sequencer. You use the
sequencer's ports (next section) unless you drive the macro yourself, in
which case you must keep the edge order of the timing tables below.

.. list-table:: Macro pins
   :header-rows: 1
   :widths: 18 8 22 52

   * - Pin
     - Dir
     - Received by, rail
     - Function
   * - ``key[15:0]``
     - in
     - ``sl_driver``, VDDP
     - Search key. Must settle no later than ``sen`` rises and hold until
       ``cb`` rises.
   * - ``sen``
     - in
     - timer column and ``timer_buffer``, VDDP
     - Search enable. Rising starts a search; it must stay high until
       ``done_n`` falls.
   * - ``cb``
     - in
     - ``cb_driver``, VDD
     - Segment reset, high between searches and in power-down. The driver
       raises the array's ``cb`` only once ``sen_d`` has fallen.
   * - ``wl[15:0]``
     - in
     - ``wl_driver``, VDDP
     - Wordline of each word. At most one is high, for the write pulse.
   * - ``wdata[15:0]``
     - in
     - ``write_driver``, VDDP
     - Write data.
   * - ``wen``
     - in
     - ``write_driver``, VDDP
     - Drives the bitlines from ``wdata`` while high.
   * - ``hdr_weak_n``
     - in
     - header weak stage gate, VDD
     - Low turns the 16 um weak stage on.
   * - ``hdr_main_n``
     - in
     - header main stage gate, VDD
     - Low turns the 400 um main stage on. Must fall only after
       ``hdr_weak_n``.
   * - ``iso``
     - in
     - ``sl_driver`` and ``pd_clamp``
     - High drives the search lines low and clamps every line that crosses
       into the array. High before the header turns off and until the main
       stage is on.
   * - ``match_n[15:0]``
     - out
     - ``match_sense``, VDD
     - Low when the word matches the key in all 16 bits. Valid when
       ``done_n`` falls, high again after the reset.
   * - ``done_n``
     - out
     - replica, ``done_sense`` and ``done_delay``, VDD
     - Falls when the replica word has finished, after every word's flag;
       rises when the segments are reset.
   * - ``vdd``, ``vss``
     - supply
     -
     - Always-on supply and ground. VDDP is internal.

Pin loads in the benches
~~~~~~~~~~~~~~~~~~~~~~~~

The macro benches (``benches/harness.spice``, written by
``benches/make_benches.py``) drive every input through a kit cell on a
supply of its own at the macro's voltage, from the program's output bridge
with ``t_rise`` and ``t_fall`` of 100 ps, and load every output with a kit
cell. The word bench (``benches/word_harness.spice``) drives its pins from
PWL sources with 0.1 ns edges. The figures in this datasheet hold with these
drivers and loads. No bench prints the edge at a pin: it is the driving
cell's edge into the pin.

.. list-table:: Drivers and loads of the macro pins
   :header-rows: 1
   :widths: 26 37 37

   * - Pins
     - Macro benches
     - Word bench
   * - ``key[15:0]``, ``sen``
     - driven by ``sky130_fd_sc_hd__buf_2`` from the 100 ps bridge (in the
       skew bench, after a digital delay of the skew)
     - ``sky130_fd_sc_hd__buf_2`` from a 0.1 ns PWL
   * - ``cb``
     - ``sky130_fd_sc_hd__inv_2`` from the 100 ps bridge
     - ``sky130_fd_sc_hd__buf_2`` from a 0.1 ns PWL
   * - ``wl[15:0]``, ``wdata[15:0]``, ``wen``
     - ``sky130_fd_sc_hd__buf_2`` from the 100 ps bridge
     - not pins: the word's wordline and bitlines are held low
   * - ``hdr_weak_n``, ``hdr_main_n``
     - ``sky130_fd_sc_hd__inv_2`` from the 100 ps bridge
     - tied low, both header stages on
   * - ``iso``
     - ``sky130_fd_sc_hd__inv_2`` from the 100 ps bridge
     - tied low at the search-line drivers
   * - ``match_n[15:0]``
     - each loaded by ``sky130_fd_sc_hd__buf_1``; in the search bench
       ``match_n0`` also drives the D input of a
       ``sky130_fd_sc_hd__dfxtp_1``
     - ``sky130_fd_sc_hd__buf_1`` and the D input of a
       ``sky130_fd_sc_hd__dfxtp_1``
   * - ``done_n``
     - ``sky130_fd_sc_hd__buf_1``; the search bench adds a
       ``sky130_fd_sc_hd__inv_1`` that clocks the capture flop, and 28 fF
       for the routed sequencer's net
     - ``sky130_fd_sc_hd__inv_1`` that clocks the capture flop

Sequencer
---------

You present a request (``search``, ``write`` or ``pd``) with its operands
within 2 ns after a rising ``clk`` edge, and hold it until a rising edge at
which ``ready`` is high. That edge takes one
request, by priority write, then search, then power-down. A search's flags
appear one cycle later with ``valid`` high, so you can search every cycle. A
write takes two cycles. While a search is outstanding, ``ready`` is high for
a search alone, so a write or power-down that follows a search is taken one
cycle after the search's flags are loaded. Reset puts the macro in
power-down, and a low ``pd`` wakes it.

The key is taken while ``clk`` is high and held from the falling edge, so it
must settle before ``clk`` falls, not just before the rising edge that takes
the search: a key that changes while ``clk`` is low is not searched. The
sequencer then loads it onto the macro's search lines while ``clk`` is low,
once the last search has been reset (``done_n`` high), half a cycle before
``sen`` rises, and the search lines never follow the ``key`` port while no
search is taken or waiting.

.. list-table:: Sequencer ports
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Dir
     - Meaning
   * - ``clk``, ``rst_n``
     - in
     - 10 ns clock, asynchronous reset (low)
   * - ``search``, ``key[15:0]``
     - in
     - Search request and key
   * - ``write``, ``addr[3:0]``, ``data[15:0]``
     - in
     - Write request, word address and data
   * - ``pd``
     - in
     - Power-down request, held high while asleep
   * - ``match[15:0]``, ``hit``
     - out
     - Match flags of the last search, and their OR
   * - ``index[3:0]``
     - out
     - The lowest matching word, with ``hit``; 0 when nothing matches. It is
       encoded from ``match`` after the flags are sampled into the ``clk``
       domain, so it is valid with ``valid``
   * - ``valid``
     - out
     - High for the cycle whose flags belong to a search
   * - ``late``
     - out
     - The replica finished after the clock edge; the flags come a cycle
       later, with ``valid``
   * - ``ready``
     - out
     - A request present now is taken at the next edge

Timing
------

E0 is the rising ``clk`` edge that takes the request, and E1 and E2 are the
edges after it. The clock period is 10 ns. The times in the search table
come from the CI run of c7432e1 (extracted array, schematic
periphery), at tt and at ss_cold, the slowest corner; those in the wake-up
table from the same run at every corner.

Write
~~~~~

.. list-table:: Write of word ``addr``
   :header-rows: 1
   :widths: 22 30 18 30

   * - When
     - Edge
     - Driven by
     - Effect
   * - E0
     - ``wdata`` takes ``data``, ``wen`` rises
     - sequencer
     - The write drivers drive every bitline pair.
   * - E1
     - ``wl[addr]`` rises
     - sequencer
     - The word's cells take the bitlines.
   * - falling ``clk`` after E1
     - ``wl[addr]`` falls
     - sequencer
     - The word holds its new value.
   * - E2
     - ``wen`` falls, unless another write is taken
     - sequencer
     - ``ready`` was high for E2, so the next request is taken here.

The bitlines settle a full cycle before the wordline rises and are held half
a cycle after it falls, so the write needs the clock's high phase to be at
least as long as the cell's write time. No bench times the write alone. The
pattern bench writes 16 words and reads every one back at every corner.

Search
~~~~~~

.. list-table:: Search, times from the ``sen`` pin rising (search bench with 28 fF on ``done_n``, CI run of c7432e1)
   :header-rows: 1
   :widths: 26 18 14 14 28

   * - Edge
     - Driven by
     - tt
     - ss_cold
     - Row
   * - ``key`` settles on the search lines
     - sequencer, while ``clk`` is low before E0
     - before 0
     - before 0
     - ``key_sen_skew_flow``
   * - ``sen`` rises, ``cb`` falls
     - sequencer, after E0
     - 0
     - 0
     -
   * - ``sen_d`` rises after the search lines settle
     - timer column and ``timer_buffer``
     - not timed
     - not timed
     -
   * - ``match_n`` of a full match falls
     - match sense
     - 2.55 ns
     - 4.00 ns
     - ``search_delay``
   * - ``done_n`` falls, the sequencer captures ``match_n``
     - replica, ``done_delay``
     - 3.17 ns
     - 4.93 ns
     - ``capture_margin`` after the flag, 0.62 and 0.93 ns
   * - ``sen`` falls, ``cb`` rises
     - sequencer, on the later of ``done_n`` falling and ``clk`` falling
     - see below
     - see below
     -
   * - ``done_n`` rises, ``match_n`` high again
     - replica, after the reset
     - 0.71 ns after ``sen`` falls
     - 1.09 ns after ``sen`` falls
     -
   * - ``match``, ``hit``, ``index`` and ``valid`` shown
     - sequencer
     - at E1
     - at E1
     -

A search whose ``done_n`` has not fallen and risen again by the next edge is
reported with ``late`` and its flags come one cycle later.

Self-timed loop
~~~~~~~~~~~~~~~

One search a cycle needs the loop below to close within the 10 ns period.
``sen`` rises through the kit's clock gate on ``clk``, and falls, with ``cb``
rising, through one gate from ``done_n``, or from ``clk`` falling where
``done_n`` fell while ``clk`` was high. The flow bench adds the routed
sequencer's paths to the macro's two halves from the search bench at the
matching macro corner (ss_cold for the slow Liberty, ff_hot for the fast
ones), with a 5% derate and 0.2 ns of uncertainty.

.. list-table:: Loop at the flow's corners, in ns (flow bench of the CI run of c7432e1)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - ss_n40C_1v60
     - ff_n40C_1v95
     - ff_100C_1v95
   * - ``clk`` to ``sen`` rising
     - 1.05
     - 0.36
     - 0.38
   * - macro, ``sen`` rising to ``done_n`` falling
     - 4.93
     - 2.38
     - 2.38
   * - ``done_n`` falling to ``cb`` rising
     - 1.37
     - 0.51
     - 0.54
   * - ``clk`` falling to ``cb`` rising
     - 2.35
     - 0.41
     - 0.40
   * - macro, ``sen`` falling to ``done_n`` rising
     - 1.09
     - 0.57
     - 0.57
   * - ``done_n`` rising to the clock gate and flops, with setup
     - 1.03
     - 0.26
     - 0.25
   * - loop, with the uncertainty
     - 9.72
     - 6.45
     - 6.43
   * - slack (``flow_loop_slack``)
     - 0.28
     - 3.55
     - 3.57
   * - longest ``clk`` high time that the loop allows
     - 5.33
     - 8.56
     - 8.58

At ss_n40C_1v60 ``done_n`` falls after ``clk`` does, so the loop does not
depend on the duty cycle there; at the fast corners ``clk`` falling lowers
``sen``, so the loop grows with the ``clk`` high time. Keep the high time
between 4.9 and 5.1 ns: the flow times a 5 ns high phase, and the shortest
high time (the flight flag must be set before the gated clock falls, and the
write's wordline pulse is the high phase) is not timed.

The key that waits on the latest ``done_n`` that still launches reaches the
``mkey`` pins 0.57 ns after ``sen`` rises at ss_n40C_1v60 and 0.22 ns after
it at the fast corners (flow bench of the CI run of c7432e1). The timer column's driver (``timer_driver``) is the
``tl`` half of a search-line driver, so the chain heads see ``sen`` later
than a search line sees its key: the skew bench found no false match with the
key 0.93 ns after ``sen`` at ss_cold and 0.40 ns at ff_hot, and false matches
at 1.54 and 0.50 ns (design runs of the skew bench of d744fee, with the whole
search-line driver; removing its unused half moved the search delay by at
most 5 ps at ss_cold and ff_hot, design runs of 76084ec and a1a58f7).
``key_sen_skew_flow`` is that tolerance less the key's lag, 0.36 ns at the
slow corner and 0.18 ns at the fast ones. The flags captured on the falling ``done_n`` reach the ``clk``
registers 0.66 ns inside ``done_n``'s low width and its rise path at
ss_n40C_1v60 (``flow_crossing_slack``).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

A power-down request raises ``iso`` at E0 and turns both header stages off
at E1. The stored words stay on VDD. When you drop ``pd``, the sequencer
wakes the macro through the staged sequence below, so VDDP is never charged
through the main stage at once. Reset starts from the same power-down state.

.. list-table:: Wake-up, from the first edge with ``pd`` low
   :header-rows: 1
   :widths: 22 30 18 30

   * - When
     - Edge
     - Driven by
     - Effect
   * - E0
     - ``hdr_weak_n`` falls
     - sequencer
     - The weak stage charges VDDP from 0 V (peak in-rush 0.91 to 2.25 mA).
   * - E1
     - ``hdr_main_n`` falls
     - sequencer
     - The main stage closes the last 8 to 30 mV of VDDP.
   * - E2
     - ``iso`` falls, ``ready`` was high
     - sequencer
     - A waiting search is taken and launched.
   * - E2 + search delay
     - first ``match_n`` falls
     - macro
     - Wake-up time, 22.0 to 24.2 ns from ``hdr_weak_n`` falling
       (``wakeup_time``).

The wake-up time is set by the two cycles of the staged sequence and the
search delay. The bench wakes twice, once out of reset from an empty VDDP, as
after a long sleep, and once after 60 ns of power-down, and takes the longer.
The in-rush and the VDDP droop at the main stage's enable are printed by the
wake-up bench at every corner.

.. list-table:: Wake-up bench, CI run of c7432e1
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - VDDP at the first weak enable
     - Wake after reset
     - Wake after 60 ns
     - In-rush after reset
     - In-rush after 60 ns
     - VDDP droop at the main enable
   * - tt
     - -0.006 V
     - 22.62 ns
     - 22.71 ns
     - 1.63 mA
     - 0.28 mA
     - 30 mV
   * - ss_cold
     - -0.007 V
     - 24.09 ns
     - 24.21 ns
     - 0.91 mA
     - 0.29 mA
     - 20 mV
   * - ff_hot
     - 0.022 V
     - 21.98 ns
     - 22.05 ns
     - 1.78 mA
     - 1.08 mA
     - 13 mV
   * - sf_cold
     - -0.009 V
     - 23.66 ns
     - 23.78 ns
     - 0.96 mA
     - 0.31 mA
     - 23 mV
   * - fs_hot
     - 0.024 V
     - 22.35 ns
     - 22.46 ns
     - 2.24 mA
     - 1.02 mA
     - 8 mV

The bench holds VDDP at 0 V through the supply's step at the start of the run
and lets go 3 ns before the weak enable; at the hot corners the header's
leakage has raised it by about 25 mV by then. The weak stage is in saturation
from 0 V as from half the supply, so the peak in-rush barely moves: the
earlier bench, which started that wake from 0.40 to 0.49 V (CI run of
7b177d5), gave 0.91 to 2.26 mA in the CI run of d985277, and this bench
0.91 to 2.24 mA in the CI run of c7432e1.

Operating conditions
--------------------

The macro is specified for a supply of 1.62 to 1.98 V and a temperature of
-40 to 105 C, with no trimmed figure. Every row is held at the five corners
below, except where its limit names one. The low-voltage row is run at
1.45 V, below the specified supply, at ss_cold. The process corners are the
kit's, and ss_cold and ff_hot also take the kit's high and low resistor and
capacitor corners.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.80 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
   * - fs_hot
     - fs
     - 1.98 V
     - 105 C

The resistor and capacitor settings of the corners select the kit's resistor
and capacitor models only. No netlist of the macro holds a kit resistor or
capacitor. The extracted wire capacitance (2605 fF in all, CI run of
c7432e1) is the same at every corner, and resistance is not extracted, so
the slow corner does not slow the wire. A design run of the search bench at
ss_cold with the extracted capacitance scaled to the kit's high-capacitance
corner is given in the design review, G7.

Results
-------

The drawn array is simulated from its extraction (capacitance only) in every
macro bench, with the periphery, the sense and the header on the schematic.
The word bench keeps the schematic word and replica, loaded with the
extracted wire of the drawn array. The sequencer's logic rows run around the
real-number model, and its flow rows time the routed sequencer with its
extracted wires at the flow's own corners. Each row names the run that made
its figure. A row that is missed stands with its figure, and ``pending``
marks a row on the sign-off's list of open items.

The table is generated by ``doc/plots/results_table.py`` from the sign-off's
``values.csv`` (``make datasheet``).

.. include:: plots/results_table.rst

The search delay is timed from the ``sen`` pin to the ``match_n`` pin of a
word that matches in all 16 bits, after a search for its complement. The
capture margin is the time by which ``done_n`` trails that flag at the pins,
and a kit ``sky130_fd_sc_hd__dfxtp_1`` clocked by the inverted ``done_n``
captures the flag (``capture_errors``). The loop runs from the ``sen`` pin
rising to ``done_n`` rising again after the reset. The energy is the macro's
supply over ten back-to-back searches for stored keys, divided by ten. The
retention leakage is the supply current in power-down at ff_hot, with VDDP at
0.18 V. In the word bench's 30 samples at 1.45 V, ``done_n`` trails the
word's flag by 1.13 to 1.52 ns (CI run of c7432e1). Each flow row gives the worst of the flow's
corners; the self-timed loop above gives each corner's parts.

The gate-level rows run the routed netlist with its SDF delays (cells and
wires, without the derate) around the model in Icarus: at ss_n40C_1v60 with
the model's ss_cold parameters and at ff_n40C_1v95 with its ff_hot ones,
back-to-back searches for stored and missing keys with a write and a
power-down between them. Icarus ignores the cells' timing checks, so STA
alone proves setup and hold; this run shows the function with real delays.
It then steps the model's ``sen`` to ``done_n`` delay up in 0.1 ns steps
until a search is late or wrong, and gives the largest clean delay less the
model's own as the headroom. The model there takes a key up to the skew
bench's lag after ``sen`` (see the self-timed loop above). At ss_n40C_1v60
the first late search comes 1.1 ns above the model's own delay (flow bench
of the CI run of c7432e1), which meets the 1 ns that the row asks for.

Two things were not run. No bench times a write alone, and the search has
been run at supplies other than the corners' only in the sweep at tt below.

Search delay over corners
~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/delay_corners.png

   Search delay and macro loop at each corner, extracted array with the
   schematic periphery, from the CI run of c7432e1. Generated by
   ``doc/plots/delay_corners.py`` from the run's ``values.csv``.

The delay limit of 6 ns holds at ss_cold. The stretch limit of 4 ns is missed
at ss_cold by 0.002 ns (4.002 ns). The macro loop now holds ``sen`` up to the falling
``clk`` edge at the fast corners, so it is longer there than in earlier
runs.

Search delay over supply
~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/delay_supply.png

   Search delay and macro loop at tt against supply, 1.62 to 1.98 V,
   extracted array with the schematic periphery, from a design run of
   b5c2d9a (``make datasheet_runs``). Generated by
   ``doc/plots/delay_supply.py`` from the sweep's ``values.csv``.

Across the specified supply at tt, the search delay falls from 3.17 ns at
1.62 V to 2.17 ns at 1.98 V, and the macro's loop from 5.90 ns to 5.64 ns,
which holds ``sen`` up to the falling ``clk`` edge.
At 1.80 V the sweep gives the CI run's figures exactly.

Search energy by block
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/energy_split.png

   Search energy at tt by block, extracted array with the schematic
   periphery, from the energy bench of the CI run of c7432e1. Generated by
   ``doc/plots/energy_split.py`` from the bench's log.

The energy bench integrates the supply current of each block's pMOS devices.
Two bars are remainders. The search lines are the header's charge less the
timer column and its buffer, so they also hold the idle wordline and write
drivers. The array is the VDD charge less the header, the ``cb`` driver and
the sense, so it holds the replica and the clamps. The bench stores 16
random unique words drawn with a fixed seed and makes two warm-up searches
before its window of ten searches for stored keys. The total, 4.16 pJ, misses
the 3 pJ limit of the specification. Seven attempts to reach it are recorded
in Design failures, Search energy above its limit, with the floor of each
term, and the row is pending.

Against a NOR-matchline reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/energy_reference.png

   Search energy at tt by part, Pulkey against the NOR-matchline reference
   on the same stored words and keys, from the ``energy`` bench of the
   CI run of c7432e1. Generated by ``doc/plots/energy_reference.py`` from the bench's
   logs.

The reference in ``reference/`` is a NOR-matchline CAM of the same size: the
same 6T storage and search-line drivers, a four-transistor compare pull-down
per cell, a precharge pMOS and a sense inverter per word, a precharge driver
scaled from ``cb_driver``, and Pulkey's extracted wire per length at its own
estimated pitch of 2.40 um by 5.24 um. It is not drawn, and its timing comes
from the bench, so it has no replica or timer of its own. Its search delay
at ss_cold is 0.88 ns, within Pulkey's 4.00 ns, so the comparison is fair
in speed. In the CI run of c7432e1 Pulkey takes 4.16 pJ and the reference 3.61 pJ a
search, a ratio of 1.15 against the stretch goal of 0.5: a NOR search
swings every search line and every mismatching matchline, but Pulkey's
``cb`` line, its timer and its firing stages cost more here.

Wake-up waveform
~~~~~~~~~~~~~~~~

.. figure:: plots/wakeup_wave.png

   VDDP, the header enables, ``iso`` and word 0's match flag in the wake
   after reset at tt, with the macro's supply current, extracted array with
   the schematic periphery, from a design run of b877109 (the wake-up bench
   at tt, as ``make datasheet_runs`` runs it). Generated by
   ``doc/plots/wakeup_wave.py`` from the run's ``wakeup_wave.txt``.

In the design run the wake after reset takes 22.6 ns at tt, with a peak
in-rush of 1.63 mA. VDDP starts at 0 V and reaches 90% of VDD 0.7 ns after
the weak enable. The current peaks at 25.7 ns and 30.9 ns belong to the
first search and its reset.

Drawn array
~~~~~~~~~~~

.. figure:: array_layout.png

   The drawn array, 68.35 um by 99.50 um, with a mirrored pair of cells enlarged.
   Generated by ``doc/plot_layout.py`` from ``build/layout/pulkey_array.gds``
   (``make layout``).

A cell is 4.00 um by 5.93 um. Rows are mirrored in pairs that share the
``cb`` wire and the substrate taps, the word switches sit at the left end,
and the replica row lies below the words. The array passes DRC and LVS in
the CI run of c7432e1 (3729 devices and 102 ports match), and its extraction
holds 2605 fF of wire.

Real-number model
-----------------

``model/pulkey_model.sv`` is a SystemVerilog model of the macro with its
pins, for your system simulations and for the sequencer's testbench. It reads
like its equations:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Equation
   * - Flag of a full match
     - ``sen`` + TIMER_NS + 16 STAGE_NS + SENSE_NS
   * - ``done_n`` falling
     - ``sen`` + TIMER_NS + 16 REPLICA_STAGE_NS + STROBE_NS
   * - ``done_n`` rising
     - ``cb`` rising + RESET_NS
   * - Energy of a search
     - TIMER_PJ + REPLICA_PJ + SEARCH_LINE_PJ for each line pair that
       changes + SEGMENT_PJ for each segment charged (each word's matching
       bits from the chain head) + FLAG_PJ for each flag + CB_PJ for the
       ``cb`` pulse
   * - Power-down
     - RETENTION_UA; a search before both headers are on and isolation is
       off gives X. WAKE_NS, the wake-up bench's figure, is carried for your
       system model and is no bound in the model

An unknown or out-of-range input (X on a pin, two wordlines, a write while
asleep or searching, ``cb`` high when ``sen`` reaches the chain, a broken
header sequence, the key changing during a search) makes the outputs X.
A word slower than its replica lowers its flag after ``done_n``, if ``cb``
has not cleared it first.

The parameters in ``model/pulkey_model_params.svh`` are written by the model
bench (``make model``), which simulates the blocks at tt: one schematic word
and its replica row, with the extracted array's wire on each line and inside
each cell (X, S, segments, ``pu``), the timer column, the match and replica
senses, the search-line drivers through the header, and the ``cb`` driver,
each block on a supply of its own. The same bench runs the search bench's
program through the sequencer around the model in Icarus, and on the
transistors of the extracted array in ngspice, and compares them.

.. list-table:: Model against the extracted transistors at tt (model bench of the CI run of c7432e1)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Model
     - Transistors
     - Error
   * - ``sen`` to ``match_n0``
     - 2.531 ns
     - 2.555 ns
     - 0.9%
   * - ``sen`` to ``done_n``
     - 3.122 ns
     - 3.175 ns
     - 1.6%
   * - Energy of the search's cycle
     - 4.89 pJ
     - 3.05 pJ
     - 60%

The transistor search is the search bench's own deck, with its capture flop
on ``match_n0`` and ``done_n`` and 28 fF of routed wire on ``done_n``; the
block deck carries the same load. ``delay_error_pct`` is the worse of the two
delay errors.

The energy is read over the 10 ns cycle of the second search, whose key
differs from the first in all 16 bits. The sequencer now loads a key onto
the search lines while ``clk`` is low, half a cycle before the search's
edge, so the transistors charge the 16 line pairs before that cycle, while
the model books them with the search. The energy row's bench averages ten
back-to-back searches over a window that opens as ``clk`` falls before the
first search, so it holds all ten key loads and ten resets.

Commands
--------

.. list-table:: Make targets
   :header-rows: 1
   :widths: 22 78

   * - Command
     - What it does
   * - ``make``
     - Builds the cell netlists, the layout, the sequencer and the bench
       programs.
   * - ``make demo``
     - Builds everything and runs a few writes and searches at tt through
       the sequencer, printing the error count.
   * - ``make test``
     - Builds everything, tests the scripts, and runs ``signoff run`` whole
       on the drawn array's configuration and on the macro's. This is what
       CI calls.
   * - ``make layout``
     - Draws the array into ``build/layout/pulkey_array.gds`` and writes its
       LVS schematic.
   * - ``make logic``
     - Runs the sequencer testbench and the reset test around the
       real-number model in Icarus, printing ``failures = N``.
   * - ``make model``
     - Runs the model bench at tt: characterises the blocks, compares the
       model with the transistor search on the extracted array, and keeps the
       parameters it wrote in ``model/pulkey_model_params.svh``.
   * - ``make model_corners``
     - Runs the model bench at ss_cold and ff_hot, one at a time, and keeps
       the parameters that the gate-level run uses.
   * - ``make skew``
     - Sweeps the key-to-``sen`` skew at tt and ff_hot (design review case
       R4). The keys are first held back half a cycle, as the sequencer
       loads them as ``clk`` falls, so a skew of zero puts each key with
       ``sen``.
   * - ``make flow``
     - Takes the sequencer through the stock OpenROAD flow on sky130hd,
       times the routed result at ss_n40C_1v60, ff_n40C_1v95 and
       ff_100C_1v95 with a 5% derate, sums the self-timed loop, and runs the
       routed netlist with its delays around the model.
   * - ``make gate``
     - Runs the gate-level run alone on the last flow run.
   * - ``make minutes``
     - Lists the minutes of every bench run of the last sign-off, and their
       total.
   * - ``make datasheet_runs``
     - Sweeps the search over supply at tt and saves a wake-up waveform at
       tt, two ngspice runs at a time.
   * - ``make datasheet``
     - Rewrites this datasheet's results table, the README's results table
       and the four plots from a sign-off run. It needs matplotlib.

By default ``make datasheet`` reads the last sign-off in ``build/signoff``
and names it as a sign-off run of the current commit. To take the figures of
a CI run, point it at that run's folder and name the runs:

.. code-block:: sh

   make datasheet VALUES=/path/to/build/signoff/pulkey/spec/values.csv \
       RUN="CI run of 08ccd3a" DESIGN_RUN="design run of 3c0a4cc"

Each macro run of ngspice holds about 3.1 GB. The CI run of c7432e1 took
60 minutes on 8 cores, six runs at once, and the bench runs of ngspice in
both configurations add up to 272 minutes of one core (``make minutes``),
besides the model, logic and flow commands and the planted faults. A pattern
run takes about 24 minutes, a wake-up run 13, the energy bench 11 (Pulkey's
energy deck, with the reference's beside it), a search run 3 and an array
run 8.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Path
     - Contents
   * - ``cells/*.sch``
     - Leaf cells as xschem schematics, with the reason for each size beside
       the device
   * - ``cells/pulkey_array.tcl``
     - The layout of the array, its cell and its replica row, as one Magic
       Tcl script
   * - ``cells/cells.mk``, ``cells/layout.mk``
     - The rules that netlist the cells, draw the layout and join the
       array's LVS schematic
   * - ``spice/``
     - The word, replica, array and macro levels, typed out by
       ``spice/make_levels.py``
   * - ``rtl/pulkey_seq.sv``
     - The sequencer
   * - ``model/``
     - The real-number model of the macro, its parameters, the model bench
       that writes them and its measurement code
   * - ``flow/``
     - The OpenROAD flow script, its configuration and constraints, and the
       timing of the routed sequencer
   * - ``benches/``
     - ngspice decks, the bench program that drives the sequencer, and the
       scripts that type out their regular parts
   * - ``signoff/``
     - The two sign-off configurations, the locked limits and the list of
       open items
   * - ``doc/``
     - This datasheet, the design review, the design failures, and the
       layout picture with its script
   * - ``doc/plots/``
     - The scripts of the results table and the plots, and what they made
   * - ``tests/``
     - The tests of the bench and datasheet scripts, the sequencer's
       co-simulation check, its testbench and reset test, and the planted
       faults
