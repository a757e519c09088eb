# The clovref cells and two operating-point benches, with EN held low and, as
# the control, high. A circuit that stayed off must print no figure.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "clovref is an analog macro; this configuration only runs two benches with EN low and high"

[[corner]]
name = "tt_en_low"
process = "tt"
vdd = 3.3
temp = 27
params = {en = 0, rsel = 1}

[[corner]]
name = "tt_en_high"
process = "tt"
vdd = 3.3
temp = 27
params = {en = 1, rsel = 1}

[library]
cells = ["core", "startup", "noise_filter", "buffer", "range_ladder", "enable"]
schematic = ["build/netlist/{cell}.spice"]

[[cell]]
name = "core"
schematic = ["circuits/core.spice"]

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"
post = "python3 benches/measure.py op"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "python3 benches/measure.py noise"
