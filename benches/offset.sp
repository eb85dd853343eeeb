* synapse output offset at x = w = 0
XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse

* SUPPLY, LOADS AND BIAS
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
IBIAS IBIAS 0 10u

* INPUT SINKS
* i_x is the tail current and i_w the w-pair current of medrin/cells/synapse_sizing.toml; a test holds them equal.
.param i_x=10u i_w=10u
IXP XP 0 {i_x}
IXN XN 0 {i_x}
IWP WP 0 {i_w}
IWN WN 0 {i_w}
* Solver and tolerances as in the dc bench
.option klu rshunt=1e12 gmin=1e-15 reltol=1e-5 abstol=1e-14

* A starting guess near the typical operating point. Without it, one mismatch sample at slow_hot_high sent the
* HBT self-heating to NaN on the first iteration and every fallback failed.
.nodeset v(xdut.vb1)=2.0 v(xdut.s1)=1.33 v(xdut.s2)=0.67 v(wp)=1.33 v(wn)=1.33 v(xp)=0.75 v(xn)=0.75
+ v(xdut.c1)=1.18 v(xdut.c2)=1.18 v(xdut.ref)=1.18 v(xdut.gp)=2.1 v(xdut.gn)=2.1 v(ibias)=2.2

.control
* This ngspice build runs two OpenMP threads a run unless told; one is as fast here.
set num_threads=1
set filetype=ascii
save all
op
write offset.raw all
.endc
.end
