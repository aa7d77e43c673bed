* divider for the session tests
v1 a 0 1.0
r1 a b 1k
r2 b 0 1k
.end
