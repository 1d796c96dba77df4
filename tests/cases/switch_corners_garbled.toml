# Switch corners with a word for a resistance

[corner.tt]
rsw_ohm_um = "low"
gap_ps = 20
