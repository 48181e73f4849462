# ----------------------------------------------------------------------------
# ageing_unpaired_rate.toml : a listed rate with no default-age rule
# ----------------------------------------------------------------------------
rates = [1.6e-8, 3.2e-8, 6.4e-8]
extra = []

[defaults]
rate    = 6.4e-8
step    = 0.5
r_high  = 1.0e6
r_low   = 1.0e3
slower  = [
    { rate = 3.2e-8, factor = 2 },
]
