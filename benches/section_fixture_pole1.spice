* Section 1 bench fixture

* Supply the section
* The half source stands in for section 2, whose integrators and virtual
* grounds sit at vdd/2.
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
* The four mirror outputs of sections 2 and 3 sink into vdd.
ireference vdd ibias 10u
xbias ibias nbias vcm mode modeb itune vdd 0 bias
xmirror nbias mode b1i b1q spare_2i spare_2q spare_3i spare_3q 0 modebias
vspare_2i spare_2i vdd 0
vspare_2q spare_2q vdd 0
vspare_3i spare_3i vdd 0
vspare_3q spare_3q vdd 0
vtune itune vdd 0

* Drive in quadrature from the mixer-TIA stand-in
* Q lags I by 90 degrees, so the AC response is the +IF response. Each side
* carries 0.5 V, which makes 1 V differential.
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0.5 -90
vsqn sqn 0 dc {vdd/2} ac 0.5 90
rsourceip sip inip 1k
rsourcein sin inin 1k
rsourceqp sqp inqp 1k
rsourceqn sqn inqn 1k

* Feed the input resistors
xrinip inip vgin 0 rppd w=1e-6 l=44.49e-6
xrinin inin vgip 0 rppd w=1e-6 l=44.49e-6
xrinqp inqp vgqn 0 rppd w=1e-6 l=44.49e-6
xrinqn inqn vgqp 0 rppd w=1e-6 l=44.49e-6

* Place section 1
xdut vgip vgin vgqp vgqn xip xin xqp xqn b1i b1q vcm mode modeb trim0 trim1 trim2 vdd 0 pole1

* Terminate it, straight
xrt1ip xip vgin 0 rppd w=1e-6 l=388.95e-6
xrt1in xin vgip 0 rppd w=1e-6 l=388.95e-6
xrt1qp xqp vgqn 0 rppd w=1e-6 l=388.95e-6
xrt1qn xqn vgqp 0 rppd w=1e-6 l=388.95e-6

* Load the outputs with R12
xr12ip xip half 0 rppd w=1e-6 l=388.95e-6
xr12in xin half 0 rppd w=1e-6 l=388.95e-6
xr12qp xqp half 0 rppd w=1e-6 l=388.95e-6
xr12qn xqn half 0 rppd w=1e-6 l=388.95e-6

* Feed R21 into the virtual grounds
xr21ip half vgin 0 rppd w=1e-6 l=388.95e-6
xr21in half vgip 0 rppd w=1e-6 l=388.95e-6
xr21qp half vgqn 0 rppd w=1e-6 l=388.95e-6
xr21qn half vgqp 0 rppd w=1e-6 l=388.95e-6

* Sense the temperature
btemperature temperature 0 v=temper
