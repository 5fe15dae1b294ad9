* rc
.param r=1k c=1p
v1 in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out {r}
c1 out 0 {c}
.end
