# ==============================================================================
# config.toml : rows for the results table test
# ==============================================================================

[[spec]]
name   = "vreg"
figure = "regulation.vreg"
min    = 1.14
max    = 1.26
unit   = "V"

[[spec]]
name   = "vraw_limit"
figure = "overdrive.vraw_max"
max    = 1.95
unit   = "V"

[[spec]]
name   = "logic_bench"
figure = "logic_sim.failures"
max    = 0
