RC step with a known answer
v1 a 0 pulse(0 1 0 1n 1n 1 2)
r1 a b 1k
c1 b 0 1n
.end
