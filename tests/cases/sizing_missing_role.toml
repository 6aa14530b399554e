[pull_down]
w_um = 0.84
l_um = 0.15

[access]
w_um = 0.42
l_um = 0.15
