licpoly run condition echo
.include header.spi
vs vdd 0 {vdd}
r1 vdd 0 1k

.control
set num_threads=1
op
let bench_temp = @r1[temp]
let bench_vdd = v(vdd)
print bench_temp bench_vdd
.endc
.end
