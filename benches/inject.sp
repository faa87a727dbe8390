Injection switches, plate step and injected charge
.include $ROOT/circuits/inject.spice

* set the test level and capacitor sizes
.param level=0.1
* A 3.21 um square unit is 16.0 fF at typical, area and fringe included.
.param unit_side=3.21u
.param ground_cap=100p

* power the block
VSUPPLY vdda 0 {vdd}
VLOGIC vddd 0 {vddd}

* apply the test level through the pad resistance
VLEVEL level_source 0 {level}
RLEVEL level_source test_level 1k

* pulse the selects through standard-cell buffers
VSMALL small_source 0 PWL(0 0 100n 0 101n {vddd} 600n {vddd} 601n 0)
VBIG big_source 0 PWL(0 0 1100n 0 1101n {vddd} 1600n {vddd} 1601n 0)
XBUFS inj_small small_source vddd 0 sg13g2_buf_1
XBUFB inj_big big_source vddd 0 sg13g2_buf_1

* switch the two plates
XDUT vdda vddd 0 test_level inj_small inj_big plate_small plate_big inject

* load the plates with one and six capacitor units
XCSMALL ground_small plate_small cap_cmim w={unit_side} l={unit_side}
XCBIG1 ground_big plate_big cap_cmim w={unit_side} l={unit_side}
XCBIG2 ground_big plate_big cap_cmim w={unit_side} l={unit_side}
XCBIG3 ground_big plate_big cap_cmim w={unit_side} l={unit_side}
XCBIG4 ground_big plate_big cap_cmim w={unit_side} l={unit_side}
XCBIG5 ground_big plate_big cap_cmim w={unit_side} l={unit_side}
XCBIG6 ground_big plate_big cap_cmim w={unit_side} l={unit_side}

* collect the charge on virtual grounds
* The resistors give the nodes a DC path, with a time constant of 1 s.
CGROUNDS ground_small 0 {ground_cap}
RGROUNDS ground_small 0 10G
CGROUNDB ground_big 0 {ground_cap}
RGROUNDB ground_big 0 10G

* step a reference unit directly, for the charge of the capacitor alone
VREFSTEP ref_plate 0 PWL(0 0 100n 0 101n {level} 600n {level} 601n 0)
XCREF ground_ref ref_plate cap_cmim w={unit_side} l={unit_side}
CGROUNDR ground_ref 0 {ground_cap}
RGROUNDR ground_ref 0 10G

* hold two copies on, each plate loaded by 1 uA
VON on_source 0 {vddd}
XBUFON inj_on on_source vddd 0 sg13g2_buf_1
VLEVELON level_on 0 {level}
XRON vdda vddd 0 level_on inj_on inj_on ron_small ron_big inject
ISINKS ron_small 0 1u
ISINKB ron_big 0 1u
VLEVELTOP level_top 0 0.3
XRONTOP vdda vddd 0 level_top inj_on inj_on top_small top_big inject
ISINKTS top_small 0 1u
ISINKTB top_big 0 1u

.option method=gear reltol=1e-4
.tran 0.05n 2u 0 0.5n

* time the plate rise, 10 to 90 percent
.meas tran rise_small trig v(plate_small) val='0.1 * level' rise=1 targ v(plate_small) val='0.9 * level' rise=1
.meas tran rise_big trig v(plate_big) val='0.1 * level' rise=1 targ v(plate_big) val='0.9 * level' rise=1
.meas tran rise_ns param='max(rise_small, rise_big) * 1e9'

* find the on-resistance at the test level and at 0.3 V
.meas tran drop_small avg par('v(level_on) - v(ron_small)') from=1.8u to=2u
.meas tran drop_big avg par('v(level_on) - v(ron_big)') from=1.8u to=2u
.meas tran drop_top_small avg par('v(level_top) - v(top_small)') from=1.8u to=2u
.meas tran drop_top_big avg par('v(level_top) - v(top_big)') from=1.8u to=2u
.meas tran ron_kohm param='max(drop_small, drop_big) / 1u / 1k'
.meas tran ron_top_kohm param='max(drop_top_small, drop_top_big) / 1u / 1k'

* compare the settled charge on both edges
.meas tran small_before avg v(ground_small) from=80n to=100n
.meas tran small_high avg v(ground_small) from=580n to=600n
.meas tran small_after avg v(ground_small) from=1080n to=1100n
.meas tran big_before avg v(ground_big) from=1080n to=1100n
.meas tran big_high avg v(ground_big) from=1580n to=1600n
.meas tran big_after avg v(ground_big) from=1980n to=2u
.meas tran ref_before avg v(ground_ref) from=80n to=100n
.meas tran ref_high avg v(ground_ref) from=580n to=600n
.meas tran ref_after avg v(ground_ref) from=1080n to=1100n
.meas tran charge_rise_fc param='(small_high - small_before) * ground_cap * 1e15'
.meas tran charge_fall_fc param='(small_after - small_high) * ground_cap * 1e15'
.meas tran charge_big_rise_fc param='(big_high - big_before) * ground_cap * 1e15'
.meas tran charge_big_fall_fc param='(big_after - big_high) * ground_cap * 1e15'
.meas tran charge_ref_fc param='(ref_high - ref_before) * ground_cap * 1e15'
.meas tran charge_error_pct param='(charge_rise_fc / (16 * level) - 1) * 100'
.meas tran switch_error_pct param='(charge_rise_fc / charge_ref_fc - 1) * 100'
.meas tran rise_fall_error_pct param='(charge_rise_fc + charge_fall_fc) / charge_rise_fc * 100'

.end
