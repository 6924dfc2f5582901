# test input: no layout at all
[library]
cells = ["a", "b"]
