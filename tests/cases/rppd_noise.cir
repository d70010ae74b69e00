rppd noise check

* Load the kit's resistor at its typical corner
.lib cornerRES.lib res_typ

* Hang 100 kohm of rppd on an open node
v1 in 0 dc 0.6 ac 1
xr1 in out 0 rppd w=1e-6 l=388.95e-6
rload out 0 1e15

.control
noise v(out) v1 lin 3 0.5e6 1.5e6
setplot noise1
write rppd_noise.raw onoise_spectrum
.endc
.end
