RUN could not rise at power-up
==============================

RUN drives the enable pin of the bias. In the first cut its buffer was starved from PS like every other gate of the control, but PS gets its current from VG, which exists only once the bias runs. At power-up neither could start, and the whole circuit stayed off at tt, 1.2 V, 27 C (schematic).

The RUN driver (GRU_P, GRU_N) is now a plain inverter of long devices (L = 2 um) that needs no bias. Its slow input edge costs a few nA of crowbar current only while RUNB moves.
