* rc that includes a file that does not exist
.include nosuch.sp
v1 in 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 in out 1k
c1 out 0 1p
.end
