* Sense reference level, one rule for every corner
.param vref_level = {vdd - 0.30}
