* A quad stand-in of resistors only, so no seed changes its currents
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
R1 C1 E1 100k
R2 C2 E2 100k
.ends hbt_quad_nx1
