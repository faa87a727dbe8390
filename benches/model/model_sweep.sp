model run: the Verilog-A channel over the linearity charges
.param vdd=@VDD@ vddd=@VDDD@
.temp @TEMP@
.model channel_model maaqfe_channel @PARAMETERS@

* supplies
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}

* detector pixel, return decoupled to VDD, dark current into the pixel node
Cdet det VDD 50p
Ileak 0 det 10p
Rsrc det in 50
Iq 0 det pulse(0 1u 10u 1n 1n 4n 1)

Nch VDD VDDD 0 in shaped hit vth test_level inj_small inj_big noise channel_model
Cload shaped 0 1p

* tester side, idle
Vth vthsrc 0 {vdd-0.55}
Rth vthsrc vth 10k
Vtl test_level 0 0
Vsmall inj_small 0 0
Vbig inj_big 0 0
Vnoise noise 0 0

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
echo "t_event = 10e-6" > model_sweep.par
foreach charge 3000 6000 10000 20000 35000 50000 70000 90000
  let amplitude = $charge * 1.602177e-19 / 5e-9
  alter @Iq[pulse] = [ 0 $&amplitude 10u 1n 1n 4n 1 ]
  tran 10n 25u 0 20n
  wrdata model_{$charge}.dat v(shaped)
  echo "charge_$charge = $charge" >> model_sweep.par
end
.endc
.end
