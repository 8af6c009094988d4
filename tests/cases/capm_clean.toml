# A 10 by 8 um capm with every capm.10 layer beside it, touching it or covering it whole, and metal2 under it.
[[shape]]
layer = "capm"
box = [0.0, 0.0, 10.0, 8.0]

[[shape]]
layer = "met3"
box = [-0.2, -0.2, 10.2, 8.2]

[[shape]]
layer = "nwell"
box = [-1.0, -1.0, 11.0, 9.0]

[[shape]]
layer = "diff"
box = [-4.0, 2.0, 0.0, 6.0]

[[shape]]
layer = "tap"
box = [10.005, 2.0, 12.0, 6.0]

[[shape]]
layer = "poly"
box = [2.0, 8.0, 4.0, 10.0]

[[shape]]
layer = "li"
box = [2.0, -3.0, 4.0, -0.005]

[[shape]]
layer = "met1"
box = [-0.5, -0.5, 10.5, 8.5]

[[shape]]
layer = "met2"
box = [3.0, 3.0, 7.0, 5.0]
