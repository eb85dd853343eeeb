* Extracted-netlist form of a quad, with split net pieces and unequal collector wiring
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
X0 C1 B1 E1 VSS npn13g2 nx=1
X1 C2 B2 E1 VSS npn13g2 nx=1
X2 C1__1 B2 E2 VSS npn13g2 nx=1
X3 C2 B1 E2 VSS npn13g2 nx=1
R0 C1 C1__1 0.5
Cw0 C1 VSS 10f
Cw1 C1__1 B1 2.5e-15
Cw2 C2 VSS 15f
Cw3 C1 C2 1f
Cw4 E1 VSS 3f
