licpoly two-tone intermodulation

.include bench_header.spice
.include bench_cells.spice
.include bench_filter.spice
.include bench_setup.spice

* Drive two quadrature tones at +IF
* Each side carries half the differential amplitude. I is a cosine and Q a
* sine, so Q lags I and both tones fall on the positive side of the spectrum.
* The first source of each pair holds vdd/2 as its sine's offset, because a
* SIN source's dc value applies to the operating point alone.
vsupply vdd 0 {vdd}
vsip1 sip sip2 dc {vdd/2} sin({vdd/2} {amplitude1/2} 0.9e6 0 0 90)
vsip2 sip2 0 sin(0 {amplitude2/2} 1.1e6 0 0 90)
vsin1 sin sin2 dc {vdd/2} sin({vdd/2} {-amplitude1/2} 0.9e6 0 0 90)
vsin2 sin2 0 sin(0 {-amplitude2/2} 1.1e6 0 0 90)
vsqp1 sqp sqp2 dc {vdd/2} sin({vdd/2} {amplitude1/2} 0.9e6 0 0 0)
vsqp2 sqp2 0 sin(0 {amplitude2/2} 1.1e6 0 0 0)
vsqn1 sqn sqn2 dc {vdd/2} sin({vdd/2} {-amplitude1/2} 0.9e6 0 0 0)
vsqn2 sqn2 0 sin(0 {-amplitude2/2} 1.1e6 0 0 0)

.control
set num_threads=1
save v(outip) v(outin) v(outqp) v(outqn) v(vdd) v(temperature)
alterparam mode = 0
reset

* Take the operating point from a transient
* Set optran after reset, which forgets it. Set before, the operating point
* first runs through Newton iteration, gmin stepping and source stepping,
* which all fail, before ngspice falls back to the same 10 us transient.
optran 0 0 0 100n 10u 0

* Settle for 10 us, then keep one common period of 10 us
* The products sit near -88 dBc at typical. A settling time of 5 us moves
* them by 1.6 dB and a 10 ns step by 0.3 dB, so neither is cut further. The
* record starts at 9 us so that a whole period fits before its end.
tran 5n 20u 9u
write im3.raw v(outip) v(outin) v(outqp) v(outqn)
let temperature_now = v(temperature)[0]
let supply_now = v(vdd)[0]
echo "bench_temp = $&temperature_now"
echo "bench_vdd = $&supply_now"
.endc
.end
