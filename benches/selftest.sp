maaqfe self-test with no detector

.include $ROOT/circuits/maaqfe_channel.spice

* Supplies, ramped from zero in 10 us
* The run starts from power-up rather than from an operating point, which d_cosim could
* not survive if Newton failed and ngspice fell back on a transient of its own.
Vvdd VDD 0 pwl(0 0 10u {vdd})
Vvddd VDDD 0 pwl(0 0 10u {vddd})
Vvss VSS 0 0

* Channel with no detector, output loaded with 1 pF
Xch VDD VDDD VSS in shaped hit vth test_level inj_small inj_big maaqfe_channel
Cshaped shaped VSS 1p

* Tester levels
* vth idles above any baseline until the bench sets it from the measured one
Vlevel level_source VSS 0.1
Rlevel level_source test_level 1k
Vvth vth_source VSS dc 0.7
Rvth vth_source vth 10k

* Tester clock and enable, 50 Ohm into a pad and wire estimate
* Start the clock 1.7 us before test_en rises, because every edge cuts the analog
* timestep and the sequencer is held clear until then anyway
Vclk clk_source VSS PULSE(0 {vddd} 400.5u 1n 1n 499n 1u)
Rclk clk_source test_clk 50
Cclk test_clk VSS 1p
Ven en_source VSS PULSE(0 {vddd} 402.2u 1n 1n 1 2)
Ren en_source test_en 50
Cen test_en VSS 1p

* Sequencer in Icarus
* hit carries a wire and flip-flop pin estimate
Chit hit VSS 10f
Ainputs [hit test_en test_clk] [hit_d test_en_d test_clk_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
Aseq [hit_d test_en_d test_clk_d]
+ [inj_small_d inj_big_d st_done_d st_pass_d big3_d big2_d big1_d big0_d small3_d small2_d small1_d small0_d]
+ sequencer
* 1 ns of output delay lets d_cosim pass most outputs on without cutting the analog
* timestep; with 0.2 ns the cut steps fell 60 fs short of Icarus' time at tt and
* ngspice stopped with "time reversal in Icarus Shim VPI"
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim.vvp"] delay=1n

* Injection controls through kit buffers
Ainject [inj_small_d inj_big_d] [inj_small_dac inj_big_dac] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
Xbuf_small inj_small inj_small_dac VDDD VSS sg13g2_buf_1
Xbuf_big inj_big inj_big_dac VDDD VSS sg13g2_buf_1

* Status bits for the bench, 1 V for a one
Astatus [st_done_d st_pass_d big3_d big2_d big1_d big0_d small3_d small2_d small1_d small0_d]
+ [st_done st_pass big3 big2 big1 big0 small3 small2 small1 small0] status_out
.model status_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n


.control
save shaped vth st_done st_pass big3 big2 big1 big0 small3 small2 small1 small0

* Power up and settle with test_en low, and pause at 400 us
* A second tran would restart Icarus, which d_cosim can't do, so the threshold
* is changed in a paused run.
stop when time > 400u
tran 20n 1080u 0 100n uic

* Set vth at the baseline plus 20,000 electrons at 3.333 uV each
meas tran baseline_v avg v(shaped) from=390u to=400u
let vth_level = baseline_v + 20000 * 3.333u
alter vvth dc = vth_level
delete all
resume

* Read the sequencer at the end
meas tran vth_v find v(vth) at=1079u
meas tran done_bit find v(st_done) at=1079u
meas tran pass_bit find v(st_pass) at=1079u
meas tran big3_bit find v(big3) at=1079u
meas tran big2_bit find v(big2) at=1079u
meas tran big1_bit find v(big1) at=1079u
meas tran big0_bit find v(big0) at=1079u
meas tran small3_bit find v(small3) at=1079u
meas tran small2_bit find v(small2) at=1079u
meas tran small1_bit find v(small1) at=1079u
meas tran small0_bit find v(small0) at=1079u

let big_hits = 8 * (big3_bit gt 0.5) + 4 * (big2_bit gt 0.5) + 2 * (big1_bit gt 0.5) + (big0_bit gt 0.5)
let small_hits = 8 * (small3_bit gt 0.5) + 4 * (small2_bit gt 0.5) + 2 * (small1_bit gt 0.5) + (small0_bit gt 0.5)
let pass = (done_bit gt 0.5) * (pass_bit gt 0.5)
print big_hits small_hits pass
.endc

.end
