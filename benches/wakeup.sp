Pulkey wake-up: out of reset from an empty VDDP, then power-down, wake-up and every stored word searched
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/wakeup.vvp"] delay=210p

* Start from a long sleep: hold VDDP at 0 V through the supply's step, and let go at 2 ns, 3 ns before the
* weak stage turns on
* The step couples VDDP up through the main stage's drain junctions (to 0.48 V at tt by the weak enable
* without this switch); over a long sleep leakage empties it, and the switch stands for that leakage.
vempty empty 0 pwl(0 1 2n 1 2.1n 0)
sempty xmacro.vddp 0 empty 0 empty_switch
.model empty_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.save i(vdd) v(vdd) v(xmacro.vddp) v(hdr_weak_n) v(hdr_main_n) v(iso) v(match_n0)
* Run the transient from a control block, so that its waveform can be written into the run folder for the datasheet
* Quit at the end of the block, since ngspice in batch mode would then evaluate every measure a second time and
* fail on those that take parameters. rusage prints the run's time, as the acct option does at a normal end.
.control
tran 50p 330n 0 200p uic
wrdata wakeup_wave.txt v(xmacro.vddp) v(hdr_weak_n) v(hdr_main_n) v(iso) v(match_n0) i(vdd)
rusage all
quit
.endc
* Time each wake from the weak header enable to the first match flag of word 0
* Skip the first nanosecond, where the pins can glitch from their initial conditions.
* The first wake follows reset, with VDDP empty as after a long sleep; the second follows a 60 ns power-down.
.meas tran t_wake1 when v(hdr_weak_n)='vdd/2' fall=1 td=1n
.meas tran t_main1 when v(hdr_main_n)='vdd/2' fall=1 td=1n
.meas tran t_match1 when v(match_n0)='vdd/2' fall=1 td=1n
.meas tran t_wake2 when v(hdr_weak_n)='vdd/2' fall=1 td=90n
.meas tran t_main2 when v(hdr_main_n)='vdd/2' fall=1 td=90n
.meas tran t_match2 when v(match_n0)='vdd/2' fall=1 td=100n
.meas tran reset_wakeup_ns param='(t_match1 - t_wake1)*1e9'
.meas tran sleep_wakeup_ns param='(t_match2 - t_wake2)*1e9'
.meas tran wakeup_ns param='max(reset_wakeup_ns, sleep_wakeup_ns)'
* Report VDDP at each weak enable, and its droop below VDD as the main stage turns on
.meas tran vddp_reset_v find v(xmacro.vddp) when v(hdr_weak_n)='vdd/2' fall=1 td=1n
.meas tran vddp_asleep_v find v(xmacro.vddp) when v(hdr_weak_n)='vdd/2' fall=1 td=90n
* Measure no par() expression: its vector is not saved when the transient runs from the control block.
.meas tran vddp_reset_main_v find v(xmacro.vddp) when v(hdr_main_n)='vdd/2' fall=1 td=1n
.meas tran vddp_asleep_main_v find v(xmacro.vddp) when v(hdr_main_n)='vdd/2' fall=1 td=90n
.meas tran reset_drop_mv param='(vdd - vddp_reset_main_v)*1e3'
.meas tran vddp_drop_mv param='(vdd - vddp_asleep_main_v)*1e3'
* Peak in-rush of each wake, before its first search is accepted at 25 ns and 125 ns
* Skip the first nanosecond, where the pins settle from their initial conditions.
* The supply's current is negative while it delivers, so its peak is the least value.
.meas tran reset_least min i(vdd) from=1n to=24n
.meas tran sleep_least min i(vdd) from=100n to=124n
.meas tran reset_inrush_ma param='-reset_least*1e3'
.meas tran sleep_inrush_ma param='-sleep_least*1e3'
.meas tran inrush_ma param='max(reset_inrush_ma, sleep_inrush_ma)'
.end
