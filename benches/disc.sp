Discriminator trip points, offset and delay
.include $ROOT/circuits/disc.spice

* set the threshold and sweep levels
.param vth=0.35
.param span=30m
.param overdrive=20m

* power the block
VSUPPLY vdda 0 {vdd}
VLOGIC vddd 0 {vddd}
VBIAS vbias 0 {vdd}

* source about 1 uA into ib from a PMOS mirror
* The resistor follows the supply, so the current moves only with the diode's V_SG.
XMREF pdiode pdiode vbias vbias sg13_lv_pmos w=2u l=2u ng=1
RREF pdiode 0 {(vdd - 0.46) / 1u}
XMOUT pout pdiode vbias vbias sg13_lv_pmos w=2u l=2u ng=1
VIBIAS pout ib 0

* apply the threshold through the pad resistance
VTHRESH thresh 0 {vth}
RTHRESH thresh inn 10k

* sweep a 1 mV/us triangle, then step 20 mV either side of the threshold
* (the trip points read on the triangle include the delay at small overdrive)
VSIGNAL signal 0 PWL(0 {vth - span} 5u {vth - span} 65u {vth + span} 125u {vth - span}
+ 127u {vth - overdrive} 130u {vth - overdrive} 130.001u {vth + overdrive}
+ 140u {vth + overdrive} 140.001u {vth - overdrive} 150u {vth - overdrive})
RSIGNAL signal inp 10k

* load the block with one standard-cell input
XDUT vdda vddd 0 ib inp inn hit disc
XLOAD hit_load hit vddd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 2n 150u 0 20n

* find the trip points on the triangle
.meas tran rise_at find v(signal) when v(hit)='vddd / 2' rise=1 from=5u to=65u
.meas tran fall_at find v(signal) when v(hit)='vddd / 2' fall=1 from=65u to=125u
.meas tran inn_at avg v(inn) from=5u to=125u
.meas tran rise_trip_mv param='rise_at * 1000'
.meas tran fall_trip_mv param='fall_at * 1000'
.meas tran hysteresis_mv param='(rise_at - fall_at) * 1000'
.meas tran offset_mv param='((rise_at + fall_at) / 2 - inn_at) * 1000'

* time hit from the input crossing the threshold
.meas tran rise_delay trig v(inp) val={vth} rise=1 from=129u targ v(hit) val='vddd / 2' rise=1 from=129u
.meas tran fall_delay trig v(inp) val={vth} fall=1 from=139u targ v(hit) val='vddd / 2' fall=1 from=139u
.meas tran delay_ns param='rise_delay * 1e9'
.meas tran fall_delay_ns param='fall_delay * 1e9'

* measure the supply current in both states, bias included
.meas tran current_low avg i(VSUPPLY) from=128u to=130u
.meas tran current_high avg i(VSUPPLY) from=138u to=140u
.meas tran bias_current avg i(VIBIAS) from=128u to=140u
.meas tran supply_ua param='(max(-current_low, -current_high) + bias_current) * 1e6'

.end
