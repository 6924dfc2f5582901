# test input: every listed cell drawn through the library's layout
[library]
cells = ["a", "b"]
layout = "build/gds/{cell}.gds"
