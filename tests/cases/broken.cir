deck that does not parse
v1 in 0 dc 1
r1 in out
.end
