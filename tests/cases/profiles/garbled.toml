# Unclosed table header
ceiling = 0.20
fit_seed = 20261219
fit_vectors = 64
heldout_seed = 1621
heldout_vectors = 4

[profile.five_year_industrial
fraction = 0.08
