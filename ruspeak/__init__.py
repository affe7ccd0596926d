"""Ruspeak measurements: read ngspice wrdata tables and measure the product's figures.

Modules: wrdata (reader), measure (ac figures), loop (Middlebrook loop gain), prbs (PRBS7 source),
eye (PRBS eye figures), peaking (closed-form shunt-peaked stage), post (bench post-processing).
"""
