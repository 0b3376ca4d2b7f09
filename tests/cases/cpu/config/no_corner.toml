# a bench and its row without any corner
[[bench]]
name = "alpha"
deck = "benches/alpha.sp"

[[spec]]
name = "alpha_every_corner"
figure = "alpha.x"
max = 1
