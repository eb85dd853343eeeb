* synapse small-signal responses: x to output, w feedthrough and supply rejection
XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse

* SUPPLY, LOADS AND BIAS
* Each case turns on its own ac sources. In the supply case the loads follow VDD/2, so they take half its drive.
VDD VDD 0 {vdd} ac 0
VOUTP IOUTP 0 {vdd/2} ac 0
VOUTN IOUTN 0 {vdd/2} ac 0
IBIAS IBIAS 0 10u

* INPUT SINKS
* i_x is the tail current and i_w the w-pair current of medrin/cells/synapse_sizing.toml; a test holds them equal.
.param i_x=10u i_w=10u
VX x 0 0 ac 0
VW w 0 0 ac 0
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
save all

* X TO OUTPUT, W AT FULL SCALE
alter vw dc = 1
op
write ac_op_x.raw all
alter @vx[acmag] = 1
ac dec 40 1k 1g
write ac_x.raw v(x) i(voutp) i(voutn)
alter @vx[acmag] = 0

* W TO OUTPUT, X AT ZERO AND AT FULL SCALE
alter vw dc = 0
alter @vw[acmag] = 1
op
write ac_op_w.raw all
ac dec 40 1k 1g
write ac_w.raw v(w) i(voutp) i(voutn)
alter vx dc = 1
op
write ac_op_w_full.raw all
ac dec 40 1k 1g
write ac_w_full.raw v(w) i(voutp) i(voutn)
alter @vw[acmag] = 0

* X TO OUTPUT, X AND W AT 80 % FS
alter vx dc = 0.8
alter vw dc = 0.8
alter @vx[acmag] = 1
op
write ac_op_x_large.raw all
ac dec 40 1k 1g
write ac_x_large.raw v(x) i(voutp) i(voutn)
alter @vx[acmag] = 0

* SUPPLY TO OUTPUT, X AND W AT 80 % FS
alter @vdd[acmag] = 1
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
op
write ac_op_supply.raw all
ac dec 40 1k 1g
write ac_supply.raw v(vdd) i(voutp) i(voutn)
.endc
.end
