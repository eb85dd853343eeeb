* synapse output noise at x = w = 0 and at every combination of zero and full scale
XDUT VDD 0 XP XN WP WN IBIAS IOUTP IOUTN synapse

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
IBIAS IBIAS 0 10u

* SENSED LOADS
* .noise reads only node voltages, and a node held by a source has none. Each output current runs through
* a 0 V source into its load, and a 1 V/A transresistance turns it into a node voltage.
VSENSEP IOUTP LOADP 0
VSENSEN IOUTN LOADN 0
VOUTP LOADP 0 {vdd/2}
VOUTN LOADN 0 {vdd/2}
HSENSEP SENSEP 0 VSENSEP 1
HSENSEN SENSEN 0 VSENSEN 1

* INPUT SINKS
* i_x is the tail current and i_w the w-pair current of medrin/cells/synapse_sizing.toml; a test holds them equal.
.param i_x=10u i_w=10u
VX x 0 0 ac 1
VW w 0 0
BXP XP 0 I = {i_x}*(1 + v(x))
BXN XN 0 I = {i_x}*(1 - v(x))
BWP WP 0 I = {i_w}*(1 + v(w))
BWN WN 0 I = {i_w}*(1 - v(w))

* ngspice refuses .noise under KLU, so this bench keeps the default solver. At 85 C its operating point
* matched the KLU one to within 10 uV on every net, but its first Newton step sent the HBT self-heating to NaN and
* the fallback took up to 38 s. noopiter starts at gmin stepping, which took at most about 5 s.
.option rshunt=1e12 reltol=1e-5 abstol=1e-14 noopiter

* Starting guess as in the dc bench
.nodeset v(xdut.vb1)=2.0 v(xdut.s1)=1.33 v(xdut.s2)=0.67 v(wp)=1.33 v(wn)=1.33 v(xp)=0.75 v(xn)=0.75
+ v(xdut.c1)=1.18 v(xdut.c2)=1.18 v(xdut.ref)=1.18 v(xdut.gp)=2.1 v(xdut.gn)=2.1 v(ibias)=2.2

.control
* This ngspice build runs two OpenMP threads a run unless told; one is as fast here.
set num_threads=1
set filetype=ascii
save all

* Each point writes its operating point, its noise1 spectrum and its noise2 total under its x and w.
* destroy keeps the plot list short.
foreach xvalue 0 1 -1
  foreach wvalue 0 1 -1
    alter vx dc = $xvalue
    alter vw dc = $wvalue
    op
    write noise_op_x{$xvalue}_w{$wvalue}.raw all
    noise v(SENSEN, SENSEP) VX dec 20 1 1e6
    write noise_total_x{$xvalue}_w{$wvalue}.raw all
    setplot previous
    write noise_x{$xvalue}_w{$wvalue}.raw all
    destroy all
  end
end
.endc
.end
