* Plavon bias loop state: power-up of the loop circuit, whose last point seeds the DC solution

.include $SIGNOFF_HEADER
.include $LOOP_NETLIST
.include $ROOT/spice/plavon_wires.spice
.include $ROOT/benches/load.spice
.include $ROOT/benches/bias_loop_circuit.spice
.param core_state=$CORE_STATE

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* from all nodes at zero, so the supply rises through rsup and cdec in about 10 ns
tran 100n $STATE_TIME 0 1u uic
wrdata bias_loop_state_$STATE.txt all
.endc
.end
