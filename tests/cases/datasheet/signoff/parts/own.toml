# ---------------------------------------------------------------------------
# own.toml: rows of the project's own for the datasheet tests
# ---------------------------------------------------------------------------
[[bench]]
name = "quad"
deck = "bench/quad.sp"

[[bench]]
name = "tspc"
deck = "bench/tspc.sp"

[[spec]]
name = "pfd_zero"
figure = "tspc.zero_ps"
min = -5
max = 5
unit = "ps"
about = "Offset where the net pump charge crosses zero (pfd bench, schematic)"

[[spec]]
name = "filter_r"
figure = "tspc.r_kohm"
min = 6.8
max = 9.2
unit = "kOhm"
about = "Series R of the loop filter (filter bench, schematic)"

[[spec]]
name = "spare_width"
figure = "tspc.width_ps"
max = 900
unit = "ps"
about = "Narrowest pulse that the detector flags, worse side (detector bench, schematic)"
