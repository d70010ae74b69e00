* Section 3 bench fixture

* Supply the section
* The half source stands in for section 2's virtual grounds, which sit at vdd/2.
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
* The four mirror outputs of sections 1 and 2 sink into vdd.
ireference vdd ibias 10u
xbias ibias nbias vcm mode modeb itune vdd 0 bias
xmirror nbias mode spare_1i spare_1q spare_2i spare_2q b3i b3q 0 modebias
vspare_1i spare_1i vdd 0
vspare_1q spare_1q vdd 0
vspare_2i spare_2i vdd 0
vspare_2q spare_2q vdd 0
vtune itune vdd 0

* Drive in quadrature from the section 2 stand-in
* The sources stand in for section 2's integrator outputs at vdd/2, and Q lags
* I by 90 degrees, so the AC response is the +IF response. Each side carries
* 0.5 V, which makes 1 V differential.
vsip sip 0 dc {vdd/2} ac 0.5
vsin sin 0 dc {vdd/2} ac 0.5 180
vsqp sqp 0 dc {vdd/2} ac 0.5 -90
vsqn sqn 0 dc {vdd/2} ac 0.5 90

* Feed R23 into the virtual grounds, crossed
xr23ip sip vgip 0 rppd w=1e-6 l=388.95e-6
xr23in sin vgin 0 rppd w=1e-6 l=388.95e-6
xr23qp sqp vgqp 0 rppd w=1e-6 l=388.95e-6
xr23qn sqn vgqn 0 rppd w=1e-6 l=388.95e-6

* Place section 3
xdut vgip vgin vgqp vgqn xip xin xqp xqn b3i b3q vcm mode modeb trim0 trim1 trim2 vdd 0 pole3

* Terminate it, straight
xrt3ip xip vgin 0 rppd w=1e-6 l=388.95e-6
xrt3in xin vgip 0 rppd w=1e-6 l=388.95e-6
xrt3qp xqp vgqn 0 rppd w=1e-6 l=388.95e-6
xrt3qn xqn vgqp 0 rppd w=1e-6 l=388.95e-6

* Load the outputs with R32, straight into section 2
xr32ip xip half 0 rppd w=1e-6 l=388.95e-6
xr32in xin half 0 rppd w=1e-6 l=388.95e-6
xr32qp xqp half 0 rppd w=1e-6 l=388.95e-6
xr32qn xqn half 0 rppd w=1e-6 l=388.95e-6

* Isolate the outputs
* Riso = 1 kohm, as in the filter.
xrisoip xip outip 0 rppd w=1e-6 l=3.62e-6
xrisoin xin outin 0 rppd w=1e-6 l=3.62e-6
xrisoqp xqp outqp 0 rppd w=1e-6 l=3.62e-6
xrisoqn xqn outqn 0 rppd w=1e-6 l=3.62e-6

* Load each output
* A 2 pF cap_cmim sampling capacitor (36.5 um square) and 50 fF of wire, as
* the filter's benches load it.
xloadip outip 0 cap_cmim w=36.5e-6 l=36.5e-6
xloadin outin 0 cap_cmim w=36.5e-6 l=36.5e-6
xloadqp outqp 0 cap_cmim w=36.5e-6 l=36.5e-6
xloadqn outqn 0 cap_cmim w=36.5e-6 l=36.5e-6
cwireip outip 0 50f
cwirein outin 0 50f
cwireqp outqp 0 50f
cwireqn outqn 0 50f

* Sense the temperature
btemperature temperature 0 v=temper
