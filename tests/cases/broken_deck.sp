* broken deck
v1 a 0 1
r1 a 0 nonsense
.tran 1n 2n
.end
