licpoly noise

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_setup.spice

* Drive I or Q alone
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0
vsqn sqn 0 dc {vdd/2} ac 0 180

.control
set num_threads=1
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50

* Save every vector, because a save list leaves the noise analysis with no data

* Keep each sweep's operating point as a plot of its own
* The check below reads the point of the first gain sweep instead of
* running an op of its own.
option keepopinfo

* Take the I output's noise density
noise v(outip,outin) vsip lin 201 0.5e6 1.5e6
setplot noise1
write noise_i.raw onoise_spectrum

* Take the branch gains, I alone then Q alone
ac lin 201 0.5e6 1.5e6
write noise_gain_i.raw v(outip) v(outin) v(outqp) v(outqn)

* Check the operating point
setplot previous
write op_m0.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
let temperature_now = v(temperature)
let supply_now = v(vdd)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"

alter vsip acmag = 0
alter vsin acmag = 0
alter vsqp acmag = 0.5
alter vsqn acmag = 0.5
ac lin 201 0.5e6 1.5e6
write noise_gain_q.raw v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
