model run: the self-test sequencer in d_cosim around the Verilog-A channel
.param vdd=1.2 vddd=1.2
.param detector=@DETECTOR@ leakage=@LEAKAGE@ noise_gain=@NOISE_GAIN@
.temp 27
.options seed=@SEED@

* Gear integration, because with the trapezoidal rule a high-gain run stopped with
* "timestep too small" where the discriminator fell just after a clock edge
.options method=gear
.model channel_model maaqfe_channel @PARAMETERS@

* Supplies
Vvdd VDD 0 {vdd}
Vvddd VDDD 0 {vddd}
Vvss VSS 0 0

* Channel, output loaded with 1 pF
* A detector of 0 F leaves the input as the tester sees it.
Nch VDD VDDD VSS in shaped hit vth test_level inj_small inj_big noise channel_model
Cshaped shaped VSS 1p
Cdet in VDD {detector}
Ileak VSS in {leakage}

* Discriminator noise: white samples through a CR-RC of the shaper's time constants
* noise_gain sets the rms from a calibration run of the same network. The samples
* start at 380 us and sit 25 ns off the clock edges, because a sample on an edge
* stopped the run with "timestep too small".
Vwhite white VSS dc 0 trrandom(2 100n 380.025u 1 0)
Chigh white high 1p
Rhigh high VSS 600k
Ebuffer buffer VSS high VSS 1
Rlow buffer low 800k
Clow low VSS 1p
Enoise noise VSS low VSS {noise_gain}

* Tester levels
* vth idles above any baseline until the bench sets it from the measured one
Vlevel level_source VSS 0.1
Rlevel level_source test_level 1k
Vvth vth_source VSS dc 0.7
Rvth vth_source vth 10k

* Tester clock and enable, 50 Ohm into a pad and wire estimate
Vclk clk_source VSS PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
Rclk clk_source test_clk 50
Cclk test_clk VSS 1p
Ven en_source VSS PULSE(0 {vddd} 402.2u 1n 1n 1 2)
Ren en_source test_en 50
Cen test_en VSS 1p

* Sequencer in Icarus
Chit hit VSS 10f
Ainputs [hit test_en test_clk] [hit_d test_en_d test_clk_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
Aseq [hit_d test_en_d test_clk_d]
+ [inj_small_d inj_big_d st_done_d st_pass_d big3_d big2_d big1_d big0_d small3_d small2_d small1_d small0_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1n

* Injection controls straight from the bridge
Ainject [inj_small_d inj_big_d] [inj_small inj_big] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

* Status bits, 1 V for a one
Astatus [st_done_d st_pass_d big3_d big2_d big1_d big0_d small3_d small2_d small1_d small0_d]
+ [st_done st_pass big3 big2 big1 big0 small3 small2 small1 small0] status_out
.model status_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* Discriminator input as the tester would see it on shaped
Bdisc disc_in VSS v=v(shaped)+v(noise)

.control
pre_osdi @OSDI@
save shaped disc_in noise vth st_done st_pass big3 big2 big1 big0 small3 small2 small1 small0

* Settle with test_en low, and pause at 400 us
* A second tran would restart Icarus, which d_cosim can't do, so the threshold
* is changed in a paused run.
stop when time > 400u
tran 20n 1080u 0 100n

* Set vth at the baseline plus 20,000 electrons at 3.333 uV each
meas tran baseline_v avg v(disc_in) from=390u to=400u
let vth_level = baseline_v + 20000 * 3.333u
alter vvth dc = vth_level
delete all
resume

* Read the noise and the sequencer at the end
meas tran noise_rms rms v(noise) from=390u to=1079u
* Noiseless pulse heights: the big steps fall in 436 to 756 us, the small ones after
meas tran big_peak_v max v(shaped) from=436u to=756u
meas tran small_peak_v max v(shaped) from=756u to=1079u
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
let done = done_bit gt 0.5
let pass = pass_bit gt 0.5
print baseline_v vth_v noise_rms big_peak_v small_peak_v done pass big_hits small_hits
.endc

.end
