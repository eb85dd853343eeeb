* A quad stand-in of resistors only, so no seed changes its currents. The base resistors take
* about 5 % of each tail, as base current would.
.subckt hbt_quad_nx1 C1 B1 E1 C2 B2 E2 VSS
R1 C1 E1 100k
R2 C2 E2 100k
R3 B1 E1 1meg
R4 B2 E2 1meg
.ends hbt_quad_nx1
