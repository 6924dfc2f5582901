# test input: one cell drawn through a cell entry
[library]
cells = ["reetia_core", "reetia_fb"]

[[cell]]
name = "reetia_fb"
layout = "build/gds/{cell}.gds"
