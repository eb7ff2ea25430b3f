kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "vco_low"
figure = "vco.fmin_ghz"
max = 7.80
unit = "GHz"
about = "lowest frequency reached over all bands and the control range"

[[spec]]
name = "vco_high"
figure = "vco.fmax_ghz"
min = 8.20
unit = "GHz"
about = "highest frequency reached over all bands and the control range"

[[spec]]
name = "divider_margin"
figure = "vco.divider_margin_pct"
min = 10
unit = "%"
about = "margin of the divider chain's highest working input | over the oscillator's highest frequency"
