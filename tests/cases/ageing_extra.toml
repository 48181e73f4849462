# ----------------------------------------------------------------------------
# ageing_extra.toml : default corners plus two extra corners
# ----------------------------------------------------------------------------
rates = [1.6e-8, 3.2e-8, 6.4e-8]

# one shares the 9.5 year product, one stands alone
extra = [
    { rate = 0.8e-8, years = 76 },
    { rate = 6.4e-8, years = 9.75 },
]

[defaults]
rate    = 6.4e-8
step    = 0.5
r_high  = 1.0e6
r_low   = 1.0e3
slower  = [
    { rate = 3.2e-8, factor = 2 },
    { rate = 1.6e-8, factor = 4 },
]
