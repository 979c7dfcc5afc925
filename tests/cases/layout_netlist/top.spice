* two cells of the reader's test, one of them with its inner nets prefixed
.include parts.spice

.subckt top vdd vss in out
Xbias vdd vss in mid bias
Xload vdd vss mid out load
.ends top
