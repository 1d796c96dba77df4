# Switch corners for the sizing tests

[corner.tt]
rsw_ohm_um = 800
gap_ps = 20

[corner.ss_cold]
rsw_ohm_um = 1440
gap_ps = 30
