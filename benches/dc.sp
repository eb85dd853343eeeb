* synapse dc transfer over x and w
XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse

* SUPPLY, LOADS AND BIAS
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
IBIAS IBIAS 0 10u

* INPUT SINKS
* i_x is the tail current and i_w the w-pair current of medrin/cells/synapse_sizing.toml; a test holds them equal.
.param i_x=10u i_w=10u
VX x 0 0
VW w 0 0
BXP XP 0 I = {i_x}*(1 + v(x))
BXN XN 0 I = {i_x}*(1 - v(x))
BWP WP 0 I = {i_w}*(1 + v(w))
BWN WN 0 I = {i_w}*(1 - v(w))

* A tail at zero current leaves its emitters floating, and the default solver then met singular matrices at the
* hot corners and spent minutes in gmin stepping. KLU and 1 Tohm from every node to ground settle it; the shunts
* draw picoamperes. The quad units carry nanoamperes, so abstol comes down from 1 pA to 10 fA; with the default,
* single sweep points at slow_hot_high stopped 120 nA off and read as 0.6 % FS of nonlinearity.
* gmin comes down from 1 pS to 1 fS. With the default, KLU met a singular matrix at every fallback for one
* mismatch sample of the thd bench at slow_hot_low.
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
dc VX -0.8 0.8 0.1 VW -0.8 0.8 0.1
write dc_grid.raw all
dc VX -1 1 2 VW -1 1 2
write dc_full.raw all
.endc
.end
