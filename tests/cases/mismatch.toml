include = "signoff/cim_column.limits.toml"
name = "mismatch"

[library]
cells = ["mismatch_pair"]
schematic = "tests/cases/mismatch_pair.spice"

[[bench]]
name = "draw"
deck = "tests/cases/mismatch.spice"
