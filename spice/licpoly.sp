* licpoly top level

.subckt licpoly inip inin inqp inqn outip outin outqp outqn ibias mode trim0 trim1 trim2 itune vdd vss

* Bias and mode mirrors
xbias ibias nbias vcm mode modeb itune vdd vss bias
xmirror nbias mode b1i b1q b2i b2q b3i b3q vss modebias

* Input resistors
* Rin = R/8 less the 1 kohm source: 12.5 kohm in all sets +12 dB of passband gain.
xrinip inip v1in vss rppd w=1e-6 l=44.49e-6
xrinin inin v1ip vss rppd w=1e-6 l=44.49e-6
xrinqp inqp v1qn vss rppd w=1e-6 l=44.49e-6
xrinqn inqn v1qp vss rppd w=1e-6 l=44.49e-6

* Sections
x1 v1ip v1in v1qp v1qn x1ip x1in x1qp x1qn b1i b1q vcm mode modeb trim0 trim1 trim2 vdd vss pole1
x2 v2ip v2in v2qp v2qn x2ip x2in x2qp x2qn b2i b2q vcm mode modeb trim0 trim1 trim2 vdd vss pole2
x3 v3ip v3in v3qp v3qn x3ip x3in x3qp x3qn b3i b3q vcm mode modeb trim0 trim1 trim2 vdd vss pole3

* Terminate section 1, straight
* Every ladder resistor is R = 100 kohm, w = 1 um.
xrt1ip x1ip v1in vss rppd w=1e-6 l=388.95e-6
xrt1in x1in v1ip vss rppd w=1e-6 l=388.95e-6
xrt1qp x1qp v1qn vss rppd w=1e-6 l=388.95e-6
xrt1qn x1qn v1qp vss rppd w=1e-6 l=388.95e-6

* Feed section 2 back into 1, straight
xr21ip x2ip v1in vss rppd w=1e-6 l=388.95e-6
xr21in x2in v1ip vss rppd w=1e-6 l=388.95e-6
xr21qp x2qp v1qn vss rppd w=1e-6 l=388.95e-6
xr21qn x2qn v1qp vss rppd w=1e-6 l=388.95e-6

* Feed section 1 into 2, crossed
xr12ip x1ip v2ip vss rppd w=1e-6 l=388.95e-6
xr12in x1in v2in vss rppd w=1e-6 l=388.95e-6
xr12qp x1qp v2qp vss rppd w=1e-6 l=388.95e-6
xr12qn x1qn v2qn vss rppd w=1e-6 l=388.95e-6

* Feed section 3 back into 2, straight
xr32ip x3ip v2in vss rppd w=1e-6 l=388.95e-6
xr32in x3in v2ip vss rppd w=1e-6 l=388.95e-6
xr32qp x3qp v2qn vss rppd w=1e-6 l=388.95e-6
xr32qn x3qn v2qp vss rppd w=1e-6 l=388.95e-6

* Feed section 2 into 3, crossed
xr23ip x2ip v3ip vss rppd w=1e-6 l=388.95e-6
xr23in x2in v3in vss rppd w=1e-6 l=388.95e-6
xr23qp x2qp v3qp vss rppd w=1e-6 l=388.95e-6
xr23qn x2qn v3qn vss rppd w=1e-6 l=388.95e-6

* Terminate section 3, straight
xrt3ip x3ip v3in vss rppd w=1e-6 l=388.95e-6
xrt3in x3in v3ip vss rppd w=1e-6 l=388.95e-6
xrt3qp x3qp v3qn vss rppd w=1e-6 l=388.95e-6
xrt3qn x3qn v3qp vss rppd w=1e-6 l=388.95e-6

* Isolate the outputs
* Riso = 1 kohm puts the 2 pF sampling load's pole near 80 MHz, outside every loop.
xrisoip x3ip outip vss rppd w=1e-6 l=3.62e-6
xrisoin x3in outin vss rppd w=1e-6 l=3.62e-6
xrisoqp x3qp outqp vss rppd w=1e-6 l=3.62e-6
xrisoqn x3qn outqn vss rppd w=1e-6 l=3.62e-6

* Estimate the wiring between the sections
* The three sections are drawn and bring their own extracted wiring, but the
* routes between them are not drawn yet: the leads of the ladder, input and
* isolation resistors and the runs from each section's ports to its
* neighbours. Each resistor is to sit beside the virtual ground that it feeds,
* so a virtual ground takes a short lead of about 50 um, and each integrator
* output runs about 400 um, past a section a few hundred um across, to the
* resistors at its neighbours. Both are Metal3 at about 0.1 fF/um to
* substrate and neighbouring tracks: 5 fF on each virtual ground and 40 fF
* on each output. licpoly/blocks.py reads these lines for the model.
cbv1ip v1ip vss 5f
cbv1in v1in vss 5f
cbv1qp v1qp vss 5f
cbv1qn v1qn vss 5f
cbv2ip v2ip vss 5f
cbv2in v2in vss 5f
cbv2qp v2qp vss 5f
cbv2qn v2qn vss 5f
cbv3ip v3ip vss 5f
cbv3in v3in vss 5f
cbv3qp v3qp vss 5f
cbv3qn v3qn vss 5f
cbx1ip x1ip vss 40f
cbx1in x1in vss 40f
cbx1qp x1qp vss 40f
cbx1qn x1qn vss 40f
cbx2ip x2ip vss 40f
cbx2in x2in vss 40f
cbx2qp x2qp vss 40f
cbx2qn x2qn vss 40f
cbx3ip x3ip vss 40f
cbx3in x3in vss 40f
cbx3qp x3qp vss 40f
cbx3qn x3qn vss 40f
.ends licpoly
