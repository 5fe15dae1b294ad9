* rc with an instance of a subcircuit that no file defines
v1 in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
xbuffer out buffered nosuch
.end
