* Plavon core review: reset and pass switch off-currents with VC1 held at VB

.include $ROOT/spice/plavon.spice

.param vhold=0.23 vc2start=5m

vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p

* timing cell with its mirror off, RST low, so that its ground pin carries the reset switch current
vhold1 h1 0 {vhold}
rh1 h1 vc1t 10k
vrst rsts 0 0
rrst rsts rst 10k
vmrs tss 0 0
xtiming vdd tss vdd vdd rst vc1t plavon_timing

* LCBC with SW low and C2 started at its value at the start of a ramp
vhold2 h2 0 {vhold}
rh2 h2 vc1l 10k
vsw sws 0 0
rsw sws sw 10k
xlcbc vdd 0 vc1l sw plavon_lcbc
.ic v(xlcbc.vc2)={vc2start}

.tran 10n 3u 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata leak.txt i(vmrs) i(vhold2) v(xlcbc.vc2)
.endc
.end
