* Himix whole circuit, mixing mode, tone at 7/64 fs with its image at 57/64 fs
.param mode_level={vdd} load_fraction=1.17 tone=7
.include build/bench/code_mixing.spice
.include bench/top_common.spice
