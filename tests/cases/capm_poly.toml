# A poly shape whose edge runs 5 nm inside a 10 by 8 um capm: capm.10 must fail.
[[shape]]
layer = "capm"
box = [0.0, 0.0, 10.0, 8.0]

[[shape]]
layer = "met3"
box = [-0.2, -0.2, 10.2, 8.2]

[[shape]]
layer = "poly"
box = [-4.0, 2.0, 0.005, 6.0]
