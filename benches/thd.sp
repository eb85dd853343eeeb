* synapse harmonic distortion, x a 100 kHz sine at 80 % FS, w at 80 % FS
XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse

* SUPPLY, LOADS AND BIAS
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
IBIAS IBIAS 0 10u

* INPUT SINKS
* i_x is the tail current and i_w the w-pair current of medrin/cells/synapse_sizing.toml; a test holds them equal.
.param i_x=10u i_w=10u
VX x 0 SIN(0 0.8 100k)
VW w 0 0.8
BXP XP 0 I = {i_x}*(1 + v(x))
BXN XN 0 I = {i_x}*(1 - v(x))
BWP WP 0 I = {i_w}*(1 + v(w))
BWN WN 0 I = {i_w}*(1 - v(w))

* Solver, tolerances and starting guess as in the dc bench
.option klu rshunt=1e12 gmin=1e-15 reltol=1e-5 abstol=1e-14
.nodeset v(xdut.vb1)=2.0 v(xdut.s1)=1.33 v(xdut.s2)=0.67 v(wp)=1.33 v(wn)=1.33 v(xp)=0.75 v(xn)=0.75
+ v(xdut.c1)=1.18 v(xdut.c2)=1.18 v(xdut.ref)=1.18 v(xdut.gp)=2.1 v(xdut.gn)=2.1 v(ibias)=2.2

.control
* This ngspice build runs two OpenMP threads a run unless told; one is as fast here.
set num_threads=1
set filetype=ascii

* The outputs, the drive and every net an npn13G2 terminal touches. Saving all nets wrote 134 MB.
save v(x) i(voutp) i(voutn) v(xp) v(xn) v(wp) v(wn)
+ v(xdut.vb1) v(xdut.s1) v(xdut.s2) v(xdut.c1) v(xdut.c2) v(xdut.rd)

* One period settles and four are kept, with the largest step at 1/128 of a period. A 1/512 step moved THD
* by 0.01 dB and took about twice as long.
tran 78.125n 50u 10u 78.125n
write thd_native.raw all
linearize
write thd.raw all
.endc
.end
