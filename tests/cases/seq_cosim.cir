* Sequencer d_cosim check
* Run from the repository root after rtl/check_seq.sh; the stand-in macro lives only here.

* Drive the analog stimulus
vclk clk_a 0 pulse(0 1.8 5n 10p 10p 4.99n 10n)
vrst rst_a 0 pwl(0 1.8 1n 1.8 1.01n 0 3n 0 3.01n 1.8)
vsearch search_a 0 pwl(0 0 18n 0 18.01n 1.8 27n 1.8 27.01n 0)
vwrite write_a 0 pwl(0 0 38n 0 38.01n 1.8 47n 1.8 47.01n 0)
vone one_a 0 1.8
vzero zero_a 0 0

* Convert to digital
aadc [clk_a rst_a search_a write_a one_a zero_a] [clk rst_n search write one zero] a2d
.model a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* Run the sequencer in Icarus
* Inputs: clk rst_n search key[15:0] write addr[3:0] data[15:0] pd match_n[15:0] done_n
* Outputs: mkey[15:0] sen cb wl[15:0] wdata[15:0] wen hdr_weak_n hdr_main_n iso
*          match[15:0] hit index[3:0] valid late ready
aseq [
+ clk rst_n search
+ zero zero zero zero zero zero zero zero zero zero zero zero zero one zero one
+ write
+ zero one one zero
+ zero zero zero zero zero zero zero zero one zero one zero zero zero one one
+ zero
+ one one one one one one one one one one zero one one one one one
+ done_n
+ ] [
+ mkey15 mkey14 mkey13 mkey12 mkey11 mkey10 mkey9 mkey8 mkey7 mkey6 mkey5 mkey4 mkey3 mkey2 mkey1 mkey0
+ sen cb
+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ wen hdr_weak_n hdr_main_n iso
+ match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0
+ hit index3 index2 index1 index0 valid late ready
+ ] null seqmodel
.model seqmodel d_cosim simulation="ivlng" sim_args=["build/rtl/pulkey_seq.vvp"] delay=10p

* Stand in for the macro
* done_n follows cb: falls 4 ns after cb falls (search done), rises 1 ns
* after cb rises (array reset).
astandin cb done_n standin
.model standin d_buffer rise_delay=1n fall_delay=4n input_load=1p

* Convert outputs for measurement
adac [sen cb done_n ready valid late hit index2 index0 index3 match5 match0 mkey2 mkey1 mkey0 wen wl6 wl9 wdata7 wdata1 wdata0 iso hdr_weak_n hdr_main_n]
+ [sen_a cb_a done_a ready_a valid_a late_a hit_a index2_a index0_a index3_a match5_a match0_a mkey2_a mkey1_a mkey0_a wen_a wl6_a wl9_a wdata7_a wdata1_a wdata0_a iso_a hdr_weak_a hdr_main_a] d2a
.model d2a dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p

.options noinit

.control
set noaskquit
set width=200
echo "seq_cosim: transient 0 to 80 ns"
tran 10p 80n
echo "seq_cosim: measuring"

* Time the search
meas tran sen_rise when v(sen_a)=0.9 rise=1
meas tran cb_fall when v(cb_a)=0.9 fall=1 td=20n
meas tran done_fall when v(done_a)=0.9 fall=1
meas tran cb_rise when v(cb_a)=0.9 rise=1 td=25n
meas tran done_rise when v(done_a)=0.9 rise=1 td=25n
meas tran valid_rise when v(valid_a)=0.9 rise=1
meas tran valid_fall when v(valid_a)=0.9 fall=1

* Sample key and flags
meas tran mkey2_v find v(mkey2_a) at=30n
meas tran mkey1_v find v(mkey1_a) at=30n
meas tran mkey0_v find v(mkey0_a) at=30n
meas tran match5_v find v(match5_a) at=40n
meas tran match0_v find v(match0_a) at=40n
meas tran hit_v find v(hit_a) at=40n
meas tran late_v find v(late_a) at=40n
meas tran index2_v find v(index2_a) at=40n
meas tran index0_v find v(index0_a) at=40n
meas tran index3_v find v(index3_a) at=40n
meas tran ready_busy find v(ready_a) at=30n

* Time the write
meas tran wen_rise when v(wen_a)=0.9 rise=1
meas tran wen_fall when v(wen_a)=0.9 fall=1
meas tran wl6_rise when v(wl6_a)=0.9 rise=1
meas tran wl6_fall when v(wl6_a)=0.9 fall=1
meas tran wl9_max max v(wl9_a)
meas tran wdata7_v find v(wdata7_a) at=50n
meas tran wdata1_v find v(wdata1_a) at=50n
meas tran wdata0_v find v(wdata0_a) at=50n
meas tran ready_write find v(ready_a) at=50n
meas tran iso_max max v(iso_a) from=26n

* Sample the power controls in reset
meas tran iso_reset find v(iso_a) at=2n
meas tran weak_reset find v(hdr_weak_a) at=2n
meas tran main_reset find v(hdr_main_a) at=2n
meas tran cb_reset find v(cb_a) at=2n

* Print a waveform table
print v(clk_a) v(sen_a) v(cb_a) v(done_a) v(ready_a) v(valid_a) v(match5_a) v(wen_a) v(wl6_a) > build/rtl/seq_cosim.txt
echo "seq_cosim: waveforms in build/rtl/seq_cosim.txt"

* Check the search
let fails = 0
if abs(sen_rise - 25n) > 0.5n
  echo "seq_cosim: FAIL sen rise not at 25 ns"
  let fails = fails + 1
end
if abs(cb_fall - 25n) > 0.5n
  echo "seq_cosim: FAIL cb fall not at 25 ns"
  let fails = fails + 1
end
if cb_rise < done_fall
  echo "seq_cosim: FAIL cb rose before done_n fell"
  let fails = fails + 1
end
if abs(valid_rise - 35n) > 0.5n or abs(valid_fall - 45n) > 0.5n
  echo "seq_cosim: FAIL valid not high for 35..45 ns"
  let fails = fails + 1
end
if mkey2_v < 0.9 or mkey1_v > 0.9 or mkey0_v < 0.9
  echo "seq_cosim: FAIL mkey bit order"
  let fails = fails + 1
end
if match5_v < 0.9 or match0_v > 0.9 or hit_v < 0.9 or late_v > 0.9
  echo "seq_cosim: FAIL search flags"
  let fails = fails + 1
end
if index2_v < 0.9 or index0_v < 0.9 or index3_v > 0.9
  echo "seq_cosim: FAIL index of word 5"
  let fails = fails + 1
end
if ready_busy > 0.9
  echo "seq_cosim: FAIL ready high during the search cycle"
  let fails = fails + 1
end

* Check the write
if abs(wen_rise - 45n) > 0.5n or abs(wen_fall - 65n) > 0.5n
  echo "seq_cosim: FAIL wen not high for 45..65 ns"
  let fails = fails + 1
end
if abs(wl6_rise - 55n) > 0.5n or abs(wl6_fall - 60n) > 0.5n
  echo "seq_cosim: FAIL wl6 not high for 55..60 ns"
  let fails = fails + 1
end
if wl9_max > 0.9 or iso_max > 0.9
  echo "seq_cosim: FAIL wl9 or iso moved"
  let fails = fails + 1
end
if iso_reset < 0.9 or weak_reset < 0.9 or main_reset < 0.9 or cb_reset < 0.9
  echo "seq_cosim: FAIL reset is not the power-down state"
  let fails = fails + 1
end
if wdata7_v < 0.9 or wdata1_v < 0.9 or wdata0_v < 0.9
  echo "seq_cosim: FAIL wdata bit order"
  let fails = fails + 1
end
if ready_write > 0.9
  echo "seq_cosim: FAIL ready high in write cycle E0..E1"
  let fails = fails + 1
end

if fails = 0
  echo "seq_cosim: PASS"
else
  echo "seq_cosim: FAIL $&fails checks"
  quit 1
end
quit 0
.endc
.end
