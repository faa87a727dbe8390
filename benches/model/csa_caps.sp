model block run: CSA core capacitances and reset law
.include @HEADER@
.include @NETLIST@

* supplies and the channel's bias blocks
Vdd VDD 0 {vdd}
Xbias VDD 0 ib_csa ib_shaper ib_disc ib_reset bias_ref
Xreset VDD 0 ib_reset vgf reset_bias
Xfilter VDD 0 ib_csa vbn bias_filter
Rdisc ib_disc 0 100k

* hold every signal port at its idle level in the channel
Vin in 0 dc @IN@ ac 0
Vfb fb out dc 0 ac 0
Vout out 0 dc @OUT@ ac 0
Vpz pz 0 dc @PZ@ ac 0
Vsmall plate_small 0 dc 0 ac 0
Vbig plate_big 0 dc 0 ac 0
* the shaper hangs on pz, as in the channel
Xshaper VDD 0 ib_shaper pz shaped ga ga shaper
Cload shaped 0 1p
Xcsa VDD 0 vbn vgf in out fb pz plate_small plate_big vcasc vcasc csa_core

.control
* read each capacitance as the current that a 1 V, 1 MHz source drives into a held port
let omega = 2 * pi * 1e6
alter Vfb ac = 1
ac lin 1 1meg 1meg
let cf = abs(imag(i(vin))) / omega
echo "cf = $&cf" > csa_caps.par
alter Vfb ac = 0
alter Vout ac = 1
ac lin 1 1meg 1meg
let cpz = abs(imag(i(vpz))) / omega
echo "cpz = $&cpz" >> csa_caps.par
alter Vout ac = 0
alter Vin ac = 1
ac lin 1 1meg 1meg
let cin_total = abs(imag(i(vin))) / omega
echo "cin_total = $&cin_total" >> csa_caps.par
alter Vin ac = 0
alter Vsmall ac = 1
ac lin 1 1meg 1meg
let cinj_small = abs(imag(i(vin))) / omega
echo "cinj_small = $&cinj_small" >> csa_caps.par
alter Vsmall ac = 0
alter Vbig ac = 1
ac lin 1 1meg 1meg
let cinj_big = abs(imag(i(vin))) / omega
echo "cinj_big = $&cinj_big" >> csa_caps.par
alter Vbig ac = 0
alter Vpz ac = 1
ac lin 1 1meg 1meg
let cpz_node = abs(imag(i(vpz))) / omega
echo "cpz_node = $&cpz_node" >> csa_caps.par

* reset current from the input to out as out falls below the input: Mf, and
* past about 0.13 V the recovery switch, whose source is out
set wr_singlescale
set wr_vecnames
dc Vout @OUT@ @LOW@ -2m
wrdata reset_law.dat i(vfb)
.endc
.end
