* Plavon bias loop: the three units wired as in plavon_units, MP2 gates of plavon_bias on the probe

* The running oscillator has no DC operating point, so the testbench drives the core's RST and SW
* itself and leaves the RST and SW outputs of plavon_ctrl on their own nodes, each with its wire load.
* Every gate load of the core and control units on VG, PB and PC is then in place. Param core_state
* picks the core's state:
*   1, reset: RST high, C1 held empty by MRS
*   0, ramp: RST low, VC1 held through rhold partway to the trip (near 0.1 V, with VB near 0.22 V)
* Below the trip the return ratio hardly depends on VC1, so one point stands for the ramp.
* SW is low in both, as the control unit drives it outside its short share pulse.

vsup sup 0 {vdd}
rsup sup vdd 100
cdec vdd 0 100p
vsense vdd vdd_bias 0
ren vdd en 10k

* core state
vrst rst_source 0 {core_state * vdd}
rrst rst_source rst 10k
rsw sw 0 10k
vhold hold_source 0 {(1 - core_state) * vc1_hold}
rhold hold_source vc1 1meg
.param vc1_hold=0.08

xbias vdd_bias 0 run vg pb pc ibok biasok plavon_bias
xcore vdd 0 vg pb pc rst sw vc1 cmp plavon_core
xctrl vdd 0 en vg cmp rst_ctrl sw_ctrl clk run ibok plavon_ctrl
* The READY logic is left out, as it only loads BIASOK and CLK. Its wire load is tied to ground.
xwires 0 vg pb pc rst_ctrl sw_ctrl vc1 cmp run ibok clk biasok 0 plavon_wires
xload clk vdd load

* voltage injection first, then current injection
.param loop_v=1 loop_i=0
