# Inputs of the shift model whose exponent is text
exponent = {description = "n", value = "0.12", unit = "", assumed = false, source = "On-chip reliability monitors, section 3.3"}
exponent_rows = {description = "rows", value = [0.25], unit = "", assumed = false, source = "a report, section 2.2"}
spread_exponent_ratio = {description = "ratio", value = 0.5, unit = "", assumed = false, source = "a review, section 3.3"}
recoverable = {description = "R", value = 0.905, unit = "", assumed = false, source = "a review, section 3.3"}
nmos_shift = {description = "NMOS shift", value = 0.0, unit = "V", assumed = false, source = "a review, section 2"}
nmos_mobility = {description = "NMOS mulu0", value = 1.0, unit = "", assumed = false, source = "a study, section V"}
amplitude = {description = "A", value = 0.04, unit = "V", assumed = true, source = "Assumed."}
mobility_loss = {description = "M", value = 0.05, unit = "", assumed = true, source = "Assumed."}
spread = {description = "s_ref", value = 0.3, unit = "", assumed = true, source = "Assumed."}
reference_life = {description = "t_ref", value = 10.0, unit = "years", assumed = false, source = "the design"}
stress_temperature = {description = "temperature", value = 100.0, unit = "C", assumed = false, source = "the design"}
stress_supply = {description = "supply", value = 1.8, unit = "V", assumed = false, source = "the design"}
