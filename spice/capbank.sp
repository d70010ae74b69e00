* Integrator capacitor bank

.subckt capbank vg out modeb trim0 trim1 trim2 vss cbase=2.2p cstep=0.2p rlead=2.8k split=0

* Size plates from capacitance
* Every plate has its top (plus) on the vg side and its bottom plate toward out, whose low
* impedance absorbs the bottom plate's substrate parasitic after extraction.
* Solve 1.5 fF/um^2 area plus 0.04 fF/um perimeter for the side of a square plate,
* so each plate lands on its value and the kit's 7 to 75 um range holds for cstep >= 0.15 pF.
* A split moves main capacitance from half A to half B, which raises the 2 MHz mode's
* centre against the 1 MHz mode's where the mode switch and the OTA leave it low.
.param side_maina = {1e-6 * (sqrt(0.0256 + 6e15 * cbase * (1 - split) / 2) - 0.16) / 3}
.param side_mainb = {1e-6 * (sqrt(0.0256 + 6e15 * cbase * (1 + split) / 2) - 0.16) / 3}
.param side_unit = {1e-6 * (sqrt(0.0256 + 6e15 * cstep / 2) - 0.16) / 3}

* Size switches from switched capacitance
* The switches share one loss budget: the whole bank's Ron*C*w stays at or below 0.02 at
* the top of each mode's passband at ss_cold and ss_hot. Half A trims act in both modes and
* set the 2 MHz mode's loss, half B and the mode switch most of the 1 MHz mode's, so half A
* is held at half its single-switch width and half B at about 0.95 of it. A single-switch
* width is the switched capacitance times 2 pi f Ron W / 0.02, with Ron W from 8.6 to
* 14.7 kohm um (L = 0.5 um, gate 1.08 V, source 0.54 V). Every trim switch is a single
* finger, and the mode switch, up to 17 um wide in section 2, takes two.
.param width_trima0 = {6.9e6 * cstep / 2}
.param width_trima1 = {6.1e6 * cstep}
.param width_trima2 = {5.5e6 * 2 * cstep}
.param width_trimb0 = {7.0e6 * cstep / 2}
.param width_trimb1 = {6.4e6 * cstep}
.param width_trimb2 = {5.6e6 * 2 * cstep}
.param width_mode = {4.56e6 * (cbase + 7 * cstep) / 2}
.param length_switch = 0.5u

* Size lead resistor
* Take 35 ohm off each head and count the model's 12 nm width bias at w = 1 um.
.param length_lead = {(rlead - 70) * 1.012e-6 / 260}

* Place half A main plate
xcmaina vg lead cap_cmim w={side_maina} l={side_maina}

* Switch half A bit 0
xswa0 vg trim0 platea0 vss sg13_lv_nmos w={width_trima0} l={length_switch}
xca0 platea0 lead cap_cmim w={side_unit} l={side_unit}

* Switch half A bit 1
xswa1 vg trim1 platea1 vss sg13_lv_nmos w={width_trima1} l={length_switch}
xca1a platea1 lead cap_cmim w={side_unit} l={side_unit}
xca1b platea1 lead cap_cmim w={side_unit} l={side_unit}

* Switch half A bit 2
xswa2 vg trim2 platea2 vss sg13_lv_nmos w={width_trima2} l={length_switch}
xca2a platea2 lead cap_cmim w={side_unit} l={side_unit}
xca2b platea2 lead cap_cmim w={side_unit} l={side_unit}
xca2c platea2 lead cap_cmim w={side_unit} l={side_unit}
xca2d platea2 lead cap_cmim w={side_unit} l={side_unit}

* Connect half B in the 1 MHz mode
* Plates behind an off switch float at DC, so a bench's operating point falls back to the
* transient method. The plates then settle a few mV below vg.
xswmode vg modeb halfb vss sg13_lv_nmos w={width_mode} l={length_switch} ng=2

* Place half B main plate
xcmainb halfb lead cap_cmim w={side_mainb} l={side_mainb}

* Switch half B bit 0
xswb0 halfb trim0 plateb0 vss sg13_lv_nmos w={width_trimb0} l={length_switch}
xcb0 plateb0 lead cap_cmim w={side_unit} l={side_unit}

* Switch half B bit 1
xswb1 halfb trim1 plateb1 vss sg13_lv_nmos w={width_trimb1} l={length_switch}
xcb1a plateb1 lead cap_cmim w={side_unit} l={side_unit}
xcb1b plateb1 lead cap_cmim w={side_unit} l={side_unit}

* Switch half B bit 2
xswb2 halfb trim2 plateb2 vss sg13_lv_nmos w={width_trimb2} l={length_switch}
xcb2a plateb2 lead cap_cmim w={side_unit} l={side_unit}
xcb2b plateb2 lead cap_cmim w={side_unit} l={side_unit}
xcb2c plateb2 lead cap_cmim w={side_unit} l={side_unit}
xcb2d plateb2 lead cap_cmim w={side_unit} l={side_unit}

* Add phase-lead resistor
xrlead lead out vss rppd w=1u l={length_lead}

.ends capbank
