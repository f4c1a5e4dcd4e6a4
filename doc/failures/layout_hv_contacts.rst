Narrow hv NMOS from the kit's Magic generator fails Metal1 spacing
===================================================================

The first core layout failed the kit's DRC at the two hv NMOS of 0.3 um width (MNI and MXR). The generator puts the poly contact's Metal1 0.16 um above the source and drain contacts' Metal1 and lets it reach 0.05 um past the gate edge, so the corners came 0.168 um apart against the 0.18 um of M1.b. Its source and drain Metal1 (0.063 um²) and the Metal2 on a short device's gate contact (0.067 um²) also fell below the minimum areas of M1.d and M2.d (signoff run signoff/plavon_core.toml --only drc).

The NMOS are now drawn with gate_to_polycont 0.25 instead of the kit's 0.22, which moves the gate contacts out by 30 nm. The script adds Metal1 on the outer side of the contacts of devices narrower than 0.4 um and extends the gate contact Metal2 of devices shorter than 1 um. The device sizes are unchanged and LVS matches.
