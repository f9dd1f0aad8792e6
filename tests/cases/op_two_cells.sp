* two-cell operating-point deck for the worst-mismatch script

x1 da1 db1 gate gate 0 0 pair_low
x2 da2 db2 gate gate 0 0 pair_high

.end
