* Extracted-netlist form of a quad with coupled tails, split net pieces and unequal tail wiring
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
X0 C1 B1 E1 VSS npn13g2 nx=1
X1 C2 B2 E1 VSS npn13g2 nx=1
X2 C1 B2 E2 VSS npn13g2 nx=1
X3 C2 B1 E2__1 VSS npn13g2 nx=1
R0 E2 E2__1 0.5
Cw0 C1 VSS 12f
Cw1 C2 VSS 11f
Cw2 C1 E1 2f
Cw3 E1 VSS 9f
Cw4 E2__1 VSS 8f
Cw5 E1 E2 3f
Cw6 E2__1 E1 1.5f
Cw7 B1 E2 4f
.ends hbt_quad_nx1
