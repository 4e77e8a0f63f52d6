# ---------------------------------------------------------------------------
# limits.toml  corners and rows for the datasheet tests
# ---------------------------------------------------------------------------

kind = "models"

[[corner]]
name = "typical"
temp = 27

[[corner]]
name = "slow_cold"
temp = -40

[[corner]]
name = "fast_hot"
temp = 125

[[spec]]
name    = "temp_error"
figure  = "search.temp_error_c"
max     = 2.5
unit    = "C"
about   = "Untrimmed temperature error, fixed-seed mismatch"
samples = 3

[[spec]]
name   = "supply_current"
figure = "search.idd_ua"
max    = 120
unit   = "uA"
about  = "Supply current after the search"

[[spec]]
name   = "buffer_phase_margin"
figure = "buffer_loop.pm_deg"
min    = 55
unit   = "deg"
about  = "Buffer phase margin into 2 pF"

[[spec]]
name   = "model_agreement"
figure = "model.error_c"
max    = 0.3
unit   = "C"
about  = "Real-number model against the transistors at 27 C"

[[spec]]
name   = "winner_distribution"
figure = "model_stats.ks_pvalue"
min    = 0.01
about  = "Model's winner distribution against the bank-sizing rule"

[[spec]]
name   = "logic_bench"
figure = "logic_bench.failures"
max    = 0
about  = "Self-checking controller bench against its reference model"
