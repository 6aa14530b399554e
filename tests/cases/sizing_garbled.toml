[pull_down]
w_um = 0.84
l_um = "short"

[access
w_um = 0.42
