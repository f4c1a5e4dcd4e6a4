Jitter deck left behind by the READY port
=========================================

When the review runs moved into signoff/review.toml, ngspice refused benches/review/jitter_noise.sp at every corner: its plavon_wires instance still had the port list from before the READY gates, so it was one node short of the subcircuit. The old runner had last run the deck before plavon_wires gained its READY load, so nothing had shown it. The deck now ties the READY wire load to ground, as plavon_osc does, since the noise runs hold no READY gates, and the jitter figures at tt, ss and ff came out as recorded (doc/review/rerun.rst).
