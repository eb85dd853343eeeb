* Extracted-netlist form of a quad whose C2 net carries no wiring capacitance
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
X0 C1 B1 E1 VSS npn13g2 nx=1
X1 C2 B2 E1 VSS npn13g2 nx=1
X2 C1 B2 E2 VSS npn13g2 nx=1
X3 C2 B1 E2 VSS npn13g2 nx=1
Cw0 C1 VSS 10f
Cw4 E1 VSS 3f
.ends hbt_quad_nx1
