VSS rail beside the NMOS gate contacts
======================================

The VSS rail of the NMOS row was first drawn on top of the bottom sides of the guard rings. The rail is 1.1 um of Metal1, so the ring side became part of a wide line, and the gate contacts of MCG and MLK, 0.185 um inside the ring over runs of 5 and 8 um, broke M1.e (0.22 um beside Metal1 wider than 0.3 um over a run above 1 um). The rail now lies 0.5 um below the rings and joins each ring through a 0.2 um bridge, so the ring sides stay narrow lines.
