* Two-level cell: a pair subcircuit inside the top cell, with continuation lines and other devices
.subckt pair ca cb e
XQ1 ca b1 e 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 cb b1
* a comment between a line and its continuation
+ e 0 npn13G2 Nx=1
+ le=0.9u we=0.07u
R1 b1 e 10k
.ends pair

.subckt top VDD VSS IN OUTP OUTN
XQ0 TAIL IN VSS VSS npn13G2 Nx=2 le=0.9u we=0.07u $ tail device
XP1 OUTP OUTN TAIL pair
XM1 OUTP VDD VDD VDD sg13_hv_pmos w=1u l=0.5u
R2 VDD OUTN 20k
.ends top

.subckt unused a b
XQ9 a b 0 0 npn13G2
.ends unused
