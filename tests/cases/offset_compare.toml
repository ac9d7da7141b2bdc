# ==============================================================================
# offset_compare.toml    previous and present offset search on fixed samples
# ==============================================================================
# Run by make offset-compare, never by make test. The row exists to draw the
# mismatch samples, and bounds the gap by one step of the present search.

include = "signoff/wolvane.limits.toml"

[library]
cells     = ["comparator", "ladder", "bias", "phase_gen"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name    = "offset_compare"
deck    = "tests/cases/offset_compare.sp"
minutes = 15

[[spec]]
name    = "offset_search_gap"
figure  = "offset_compare.gap_mv"
max     = 0.375
unit    = "mV"
cell    = "comparator"
samples = 10
corners = ["ss_hot_lowrc", "ss_cold"]
reason  = "the offset row is judged at the slow corners, and these two differ most in gain and headroom"
about   = "Trip point of the present offset search against the previous one, same sample"
