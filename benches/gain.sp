licpoly gain at the two tones

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_setup.spice

* Drive a quadrature input at +IF
* I is driven at 0 degrees and Q at -90 degrees, so the I output gives the
* gain that the two quadrature tones of im3.sp see.
vsupply vdd 0 {vdd}
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0.5 -90
vsqn sqn 0 dc {vdd/2} ac 0.5 90

.control
set num_threads=1
optran 0 0 0 100n 10u 0

* Loosen the step control of the operating point's transient
* Only its end state is used, and trtol=50 leaves it as it was (see sweep.sp).
option trtol=50

save v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(temperature)
save v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in)
save v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn)

* Keep the sweep's operating point as a plot of its own
* The check below reads it instead of running an op of its own.
option keepopinfo

* Take the gain at 0.9, 1.0 and 1.1 MHz
ac lin 3 0.9e6 1.1e6
write gain.raw v(outip) v(outin)

* Check the operating point
setplot previous
write op_m0.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
let temperature_now = v(temperature)
let supply_now = v(vdd)
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"
.endc
.end
