Bias start-up with EN high from power-up
========================================

With its EN tied high from power-up, plavon_bias stayed off at ss, 1.08 V, 0 C (VB near 1 mV after 100 us, scratch deck of the bias with the core and control attached, schematic). The start-up node SG was pulled up by a cascoded mirror copy and pulled down only by the off-current of MLK, so after the supply ramp nothing re-armed it, and in the top the bias only started because RUN rose after VDD.

The start-up now compares a cascoded copy of IB/2 (MUP, MUC) with a weak thick-oxide device whose gate is on PC (MWK). PC sits near VDD until the cascode bias is up, so SG is low, and the injectors run, for as long as the loop carries too little current. Its state is buffered out as BIASOK. The bias bench now ties the bias's own EN high from power-up.
