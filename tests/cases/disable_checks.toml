# ----------------------------------------------------------------------------
# disable_checks.toml : [disable] settings of the disable bench tests
# ----------------------------------------------------------------------------
[disable]
points         = 10         # off-grid points per table
seed           = 20261221
second_share   = 0.3        # of the RC term, charge left on Z by the switched-off pair
second_slew_ns = 0.05       # second simulation, TE_B slew
second_load_pf = 0.003      # second simulation, load on Z
