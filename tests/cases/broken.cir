licpoly broken deck
v1 in 0 dc 1
r1 in 0 1k

.control
set num_threads=1
op
print v(nosuch)
.endc
.end
