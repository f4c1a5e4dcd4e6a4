* Plavon bias loop: return ratio of the self-biased reference, probe between PB and the MP2 gates

.include $SIGNOFF_HEADER
.include $LOOP_NETLIST
.include $ROOT/spice/plavon_wires.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/bias_loop_circuit.spice
.param core_state=$CORE_STATE

* Every net starts where the power-up of the same circuit ended. Without that the DC solution
* fails, and ngspice lands a few nA from the reference's zero-current state.
$NODESET

* With RST low, the DC solution fails on nodes that only leakage defines (the start-up stack in the
* bias, VC2 and NL in the LCBC). A shunt of 1 Tohm on every node defines them. It adds about 0.1 % to
* the bias current, a tenth of the start-up band. 10 Tohm left the ramp state unsolved at tt.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let op_current = i(vsense)
let op_vc1 = v(vc1)
let op_vb = v(xbias.vb)
print op_current
print op_vc1
print op_vb

ac dec 20 0.1 10meg
let v_re = real(v(xbias.pb_loop))
let v_im = imag(v(xbias.pb_loop))
let i_re = real(i(v.xbias.vloop))
let i_im = imag(i(v.xbias.vloop))
wrdata loop_v_$STATE.txt v_re v_im i_re i_im

alterparam loop_v=0
alterparam loop_i=1
reset
ac dec 20 0.1 10meg
let v_re = real(v(xbias.pb_loop))
let v_im = imag(v(xbias.pb_loop))
let i_re = real(i(v.xbias.vloop))
let i_im = imag(i(v.xbias.vloop))
wrdata loop_i_$STATE.txt v_re v_im i_re i_im
.endc
.end
