# ---------------------------------------------------------------------------
# config.toml  small configuration for the datasheet tests
# ---------------------------------------------------------------------------

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "startup_current"
figure = "startup.istartup_ua"
max    = 1
unit   = "uA"
about  = "Start-up circuit current once the core runs"
