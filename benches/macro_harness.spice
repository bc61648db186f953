* Whole macro: the cosimulated controller, its output buffers and the analog core
.include ../cells/core.spice
.include ../cells/array.spice
.include ../cells/column.spice
.include ../cells/replica.spice
.include macro_wiring.spice
