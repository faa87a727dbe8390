model run: the Verilog-A channel on a train of events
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
* events: 5 ns current pulses with 1 ns edges
Iq 0 det pwl(@EVENTS@)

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
tran 10n @STOP@ 0 @MAXSTEP@
wrdata @NAME@.dat v(shaped)
.endc
.end
