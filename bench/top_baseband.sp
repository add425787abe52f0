* Himix whole circuit, baseband mode, full-scale tone at 15/64 fs
.param mode_level=0 load_fraction=0.90 tone=15
.include build/bench/code_baseband.spice
.include bench/top_common.spice
