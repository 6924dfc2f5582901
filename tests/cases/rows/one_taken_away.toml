# test input: the library's layout taken away from one cell
[library]
cells = ["reetia_core", "reetia_bias"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "reetia_bias"
layout = ""
