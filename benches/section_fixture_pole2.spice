* Section 2 bench fixture

* Supply the section
* The half source stands in for the virtual grounds of sections 1 and 3,
* which sit at vdd/2.
vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}

* Select mode and trim
* Static levels reach the pins through 1 kohm, as from the chip's control logic.
.param mode=0
vmode mode_level 0 {mode*vdd}
rmode mode_level mode 1k
vtrim0 trim0_level 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_level trim0 1k
vtrim1 trim1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_level trim1 1k
vtrim2 trim2_level 0 {vdd*floor(code/4)}
rtrim2 trim2_level trim2 1k

* Bias from the real chain
* The four mirror outputs of sections 1 and 3 sink into vdd.
ireference vdd ibias 10u
xbias ibias nbias vcm mode modeb itune vdd 0 bias
xmirror nbias mode spare_1i spare_1q b2i b2q spare_3i spare_3q 0 modebias
vspare_1i spare_1i vdd 0
vspare_1q spare_1q vdd 0
vspare_3i spare_3i vdd 0
vspare_3q spare_3q vdd 0
vtune itune vdd 0

* Drive in quadrature from the section 1 stand-in
* The sources stand in for section 1's integrator outputs at vdd/2, and Q lags
* I by 90 degrees, so the AC response is the +IF response. Each side carries
* 0.5 V, which makes 1 V differential.
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0.5 -90
vsqn sqn 0 dc {vdd/2} ac 0.5 90

* Feed R12 into the virtual grounds, crossed
xr12ip sip vgip 0 rppd w=1e-6 l=388.95e-6
xr12in sin vgin 0 rppd w=1e-6 l=388.95e-6
xr12qp sqp vgqp 0 rppd w=1e-6 l=388.95e-6
xr12qn sqn vgqn 0 rppd w=1e-6 l=388.95e-6

* Place section 2
xdut vgip vgin vgqp vgqn xip xin xqp xqn b2i b2q vcm mode modeb trim0 trim1 trim2 vdd 0 pole2

* Terminate it, straight, in place of R32
* In the filter section 3 feeds R32 back into these virtual grounds and closes
* the loop that damps section 2, which has no termination of its own. Alone,
* the section takes a 100 kohm termination from each integrator output back to
* its virtual ground instead, as Rt1 and Rt3 are, so that it is a terminated
* first-order complex section and each virtual ground keeps the filter's three
* resistors R12, R32 and RIF2.
xrt2ip xip vgin 0 rppd w=1e-6 l=388.95e-6
xrt2in xin vgip 0 rppd w=1e-6 l=388.95e-6
xrt2qp xqp vgqn 0 rppd w=1e-6 l=388.95e-6
xrt2qn xqn vgqp 0 rppd w=1e-6 l=388.95e-6

* Load the outputs with R21, straight into section 1
xr21ip xip half 0 rppd w=1e-6 l=388.95e-6
xr21in xin half 0 rppd w=1e-6 l=388.95e-6
xr21qp xqp half 0 rppd w=1e-6 l=388.95e-6
xr21qn xqn half 0 rppd w=1e-6 l=388.95e-6

* Load the outputs with R23, crossed into section 3
xr23ip xip half 0 rppd w=1e-6 l=388.95e-6
xr23in xin half 0 rppd w=1e-6 l=388.95e-6
xr23qp xqp half 0 rppd w=1e-6 l=388.95e-6
xr23qn xqn half 0 rppd w=1e-6 l=388.95e-6

* Sense the temperature
btemperature temperature 0 v=temper
