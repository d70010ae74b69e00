* licpoly bench fixture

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

* Sink the bias reference
ireference vdd ibias 10u

* Feed the tuning loop's bias leg
* The leg draws from a supply of its own, as the loop does, so the filter's
* supply current leaves it out.
vloop itune 0 {vdd}

* Drive from the mixer-TIA stand-in
* The sources sip, sin, sqp and sqn are the deck's own; each side has 1 kohm.
rsourceip sip inip 1k
rsourcein sin inin 1k
rsourceqp sqp inqp 1k
rsourceqn sqn inqn 1k

* Place the filter
xdut inip inin inqp inqn outip outin outqp outqn ibias mode trim0 trim1 trim2 itune vdd 0 licpoly

* Load each output
* A 2 pF cap_cmim sampling capacitor (36.5 um square) and 50 fF of wire.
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
