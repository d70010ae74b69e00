operating point of a filter stand-in

* Set section 2 to latched or centred
* latched = 1 pulls both of section 2's I outputs to 0 V, the dead state that
* a check of the filter outputs alone does not see.
.param latched=0
vsupply vdd 0 1.2

.subckt standin vdd outip outin outqp outqn
rt1ip vdd x1ip 10k
rb1ip x1ip 0 10k
rt1in vdd x1in 10k
rb1in x1in 0 10k
rt1qp vdd x1qp 10k
rb1qp x1qp 0 10k
rt1qn vdd x1qn 10k
rb1qn x1qn 0 10k
rt2ip vdd x2ip {10k + latched*1e9}
rb2ip x2ip 0 10k
rt2in vdd x2in {10k + latched*1e9}
rb2in x2in 0 10k
rt2qp vdd x2qp 10k
rb2qp x2qp 0 10k
rt2qn vdd x2qn 10k
rb2qn x2qn 0 10k
rt3ip vdd x3ip 10k
rb3ip x3ip 0 10k
rt3in vdd x3in 10k
rb3in x3in 0 10k
rt3qp vdd x3qp 10k
rb3qp x3qp 0 10k
rt3qn vdd x3qn 10k
rb3qn x3qn 0 10k
risoip x3ip outip 1k
risoin x3in outin 1k
risoqp x3qp outqp 1k
risoqn x3qn outqn 1k
.ends standin

xdut vdd outip outin outqp outqn standin
.control
op
write op_m0.raw v(outip) v(outin) v(outqp) v(outqn) v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(vdd)
.endc
.end
