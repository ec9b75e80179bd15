# ---------------------------------------------------------------------------
# case.toml: small configuration for the datasheet tests
# ---------------------------------------------------------------------------
include = [
  "signoff/case.limits.toml",
  "signoff/parts/own.toml",
]

[library]
cells = ["vco", "cml_div2", "tspc_div2"]
schematic = ["build/netlist/{cell}.spice"]

[[cell]]
name      = "cml_div2"
layout    = "build/gds/{cell}.gds"
extracted = "build/extracted/{cell}.lumped.spice"

[[bench]]
name    = "vco"
command = "true"
cell    = ["vco", "cml_div2"]

[[bench]]
name    = "vco_pn"
command = "true"
cell    = ["vco", "cml_div2"]

[[bench]]
name    = "model"
command = "true"
cell    = ["vco", "cml_div2"]

[[bench]]
name    = "loop"
command = "true"
cell    = ["vco", "cml_div2", "tspc_div2"]
