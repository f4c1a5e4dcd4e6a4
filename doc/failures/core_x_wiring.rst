Extracted core runs slow from the wiring of the comparator node
===============================================================

The first drawn core ran at 28.85 kHz at tt against 32.90 kHz for the schematic (signoff sim of osc at tt, extracted and schematic core). With the wiring capacitances stripped from the extracted netlist, the same deck run by hand gave 33.14 kHz, and keeping only those of X and CMP gave 30.06 kHz, so most of the loss came from the common-gate drain X. Its track ran 34 um beside the CMP track and under the C1 strap, which gave X about 10 fF of wiring, 1.85 fF of it to CMP. Because CMP swings against X at the trip, that coupling acts with the inverter's gain and slows the comparator.

MCL now sits at the end of the PMOS row next to the NMOS, MNI takes its gate from the lower gate contact, and X has the channel track nearest its devices with an empty track below it and CMP seven tracks away. X now carries 3.2 fF to VSS and 0.3 fF to CMP, and the extracted core runs at 30.34 kHz at tt (signoff run signoff/plavon_core.toml, extracted).

The wiring of VC1 and VC2 makes up much of the rest. In the first layout, keeping only the capacitances that touch VC1 or VC2 (2.4 fF of them to X) gave 30.97 kHz in the same hand run. Magic extracts TopMetal1 to Metal5 overlap capacitance over every MIM unit in addition to the cap_cmim device, about 6 fF a unit (36 fF on VC1, 10 fF on VC2). The MIM's own top plate lies between the two metals, so we take this as an artefact of the extraction rules and have not drawn around it.
