# Inputs of the shift model cut off inside a table
[exponent]
description = "n, power-law exponent
value = 0.12
