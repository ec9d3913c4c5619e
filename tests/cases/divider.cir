resistor divider for the session tests
.param rtop=1k
v1 in 0 dc 1
r1 in out {rtop}
r2 out 0 1k
.end
