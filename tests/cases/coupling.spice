* Extracted-netlist form of a quad with base coupling, split net pieces and one net-to-ground capacitor
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
X0 C1 B1 E1 VSS npn13g2 nx=1
X1 C2 B2 E1 VSS npn13g2 nx=1
X2 C1 B2 E2 VSS npn13g2 nx=1
X3 C2 B1__1 E2 VSS npn13g2 nx=1
R0 B1 B1__1 0.5
Cw0 B1 C1 20f
Cw1 B1__1 C2 10f
Cw2 C2 B1 10.5f
Cw3 B1 E1 4f
Cw4 E2 B1__1 4.4f
Cw5 B2 C1 8f
Cw6 B2 C2 8f
Cw7 B2 E1 3f
Cw8 B2 E2 3f
Cw9 B1 VSS 50f
.ends hbt_quad_nx1
