# ==============================================================================
# __init__.py  measurement and model package of the post-amplifier
# ==============================================================================
"""Ruspeak's measurements and model fit: read ngspice wrdata tables, measure the product's
figures, fit the Verilog-A stages and run the model bench.

Modules: wrdata (reader), measure (ac figures), loop (Middlebrook loop gain), prbs (PRBS7 and
PRBS15 sources), eye (eye figures), peaking (closed-form shunt-peaked stage), coils (coil sizing),
noise (integrated noise), fit (model stages), model_bench (the model bench), post (bench
post-processing), plots (datasheet curves).
"""
