# ---------------------------------------------------------------------------
# case.limits.toml: specification rows of the datasheet tests
# ---------------------------------------------------------------------------
[[corner]]
name = "typical"
process = "tt"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "range_low"
figure = "vco.f_low_ghz"
max = 7.68
unit = "GHz"
about = "Lowest frequency of the lowest band (bank and varactor bench, transistors)"

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 8.0
unit = "GHz"
about = "Highest frequency of the highest band (bank and varactor bench, transistors)"

[[spec]]
name = "phase_noise"
figure = "vco_pn.pn_1mhz_dbc"
max = -102
unit = "dBc/Hz"
corners = ["slow"]
about = "Oscillator phase noise at 1 MHz"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
corners = ["typical"]
about = "Integrated random jitter"

[[spec]]
name = "quadrature"
figure = "quad.error_deg"
max = 3.0
unit = "deg"
samples = 3
about = "Quadrature error, worst of the mismatch run"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["typical"]
about = "Power in lock"

[[spec]]
name = "tail_upconversion"
figure = "vco_pn.tail_margin_db"
min = 6
unit = "dB"
stretch = true
about = "Stretch: tail-noise upconversion below the total phase noise at 1 MHz"
