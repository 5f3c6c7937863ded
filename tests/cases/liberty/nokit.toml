kind = "cells"
kit = "nokit"

[library]
cells = ["rs4"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
