# ----------------------------------------------------------------------------
# disable_checks_missing.toml : [disable] without second_share
# ----------------------------------------------------------------------------
[disable]
points         = 10         # off-grid points per table
seed           = 20261221
second_slew_ns = 0.05       # second simulation, TE_B slew
second_load_pf = 0.003      # second simulation, load on Z
