licpoly raw file test network
* Two equal RC sections, so v(out)/v(in) = 1/(1 + 3sRC + (sRC)^2)
v1 in 0 dc 0 ac 1 sin(0 0.1 10k)
r1 in mid 1k
c1 mid 0 10n
r2 mid out 1k
c2 out 0 10n

.control
set num_threads=1
set appendwrite

* Write the binary file, one plot per analysis
ac dec 10 1k 10meg
write rc_binary.raw v(out) v(mid)
tran 1u 200u
write rc_binary.raw v(out)
noise v(out) v1 dec 10 1k 10meg
setplot noise1
write rc_binary.raw

* Write the same analyses in ASCII
set filetype=ascii
setplot ac1
write rc_ascii.raw v(out) v(mid)
setplot tran1
write rc_ascii.raw v(out)
setplot noise1
write rc_ascii.raw
.endc
.end
