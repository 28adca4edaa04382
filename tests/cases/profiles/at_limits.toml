# Every limit met exactly
ceiling = 0.20
fit_seed = 20261219
fit_vectors = 2
heldout_seed = 1621
heldout_vectors = 1
box_vectors = 0

[profile.edge_of_box]
fraction = 0.20
temperature = 100
voltage = 1.2
years = 5
