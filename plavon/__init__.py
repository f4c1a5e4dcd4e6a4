"""Plavon measurement helpers: ngspice wrdata files to signoff figures."""
