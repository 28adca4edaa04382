# A negative count of box vectors
ceiling = 0.20
fit_seed = 20261219
fit_vectors = 64
heldout_seed = 1621
heldout_vectors = 4
box_vectors = -1

[profile.five_year_industrial]
fraction = 0.08
temperature = 100
voltage = 1.2
years = 5
