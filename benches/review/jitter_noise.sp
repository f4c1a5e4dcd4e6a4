* Plavon jitter review: noise of the comparator at its trip, of the ramp current and of the reset, real bias

.include $ROOT/spice/plavon.spice

* hold: 1 holds VC1 at the trip, 2 at half of VB, 0 leaves it free
.param hold=1 rst=0

vsup vdd 0 {vdd}
ren vdd en 10k
vrst rst 0 {rst*vdd}
vsw sw 0 0

* The DC solution fails on nodes that only leakage defines (the start-up stack in the bias, VC2 and NL
* in the LCBC). A shunt of 1 Tohm on every node defines them.
.option rshunt=1e12

* The trip hold is a servo that sets VC1 where CMP sits at VDD/2. Its integrator has a 1 MF capacitor,
* so that the loop is open from 1 Hz up and the noise analysis sees the comparator on its own.
vmid mid 0 {vdd/2}
gtrip 0 ntrip cmp mid {hold == 1 ? 1m : 0}
gtripl ntrip 0 ntrip 0 1u
ctrip ntrip 0 1meg
etrip trips 0 ntrip 0 1
vin tripin trips dc 0 ac 1
rtrip tripin vc1 {hold == 1 ? 1m : 1e15}

* The ramp hold sets VC1 at half of VB through the same kind of filter, so that no noise of VB reaches
* it, and a noiseless transresistance of 1 ohm turns the current into VC1 into the voltage ni.
ghalf 0 nhalf xbias.vb 0 0.5u
ghalfl nhalf 0 nhalf 0 1u
chalf nhalf 0 1meg
ehalf halfs 0 nhalf 0 1
vsense halfs halfin 0
rhalf halfin vc1 {hold == 2 ? 1m : 1e15}
hsense ni 0 vsense 1

xbias vdd 0 en vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xwires 0 vg pb pc rst sw vc1 cmp en ibok 0 biasok 0 plavon_wires

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* comparator at its trip, input referred to VC1
op
let trip_vc1 = v(vc1)
let trip_cmp = v(cmp)
let trip_vb = v(xbias.vb)
let trip_x = v(xcore.xcmp.x)
print trip_vc1 trip_cmp trip_vb trip_x
noise v(cmp) vin dec 20 1 100meg
setplot noise1
wrdata noise_trip.txt inoise_spectrum onoise_spectrum

* current into VC1 at half of VB
* vin stays the named input, cut off through 1e15 ohm. The ramp and reset runs use only their output noise.
alterparam hold=2
reset
op
let ramp_vc1 = v(vc1)
let ramp_vb = v(xbias.vb)
let ramp_current = -i(vsense)
print ramp_vc1 ramp_vb ramp_current
noise v(ni) vin dec 20 1 100meg
setplot noise3
wrdata noise_ramp.txt onoise_spectrum

* VC1 with RST high, up to well above the corner of MRS and C1
alterparam hold=0
alterparam rst=1
reset
op
let reset_vc1 = v(vc1)
print reset_vc1
noise v(vc1) vin dec 20 1 10g
setplot noise5
wrdata noise_reset.txt onoise_spectrum
.endc
.end
