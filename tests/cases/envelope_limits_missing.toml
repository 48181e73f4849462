# ----------------------------------------------------------------------------
# envelope_limits_missing.toml : limits without the picosecond floor
# ----------------------------------------------------------------------------
[limits]
arc_error_pct = 5
