* Stand-in synapse for the ac tests, written by tests/cases/measure/make_cases.py
.subckt npn13G2 c b e bn Nx=1 le=0.9u we=0.07u
Rce c e 100k
.ends npn13G2

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQ1 VDD IBIAS IBIAS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RXP XP VSS 10k
RXN XN VSS 10k
RWP WP VSS 10k
RWN WN VSS 10k
BPRODUCT PRODUCT VSS V = 25 * v(XN, XP) * v(WN, WP) + 0.05 * v(WN, WP) + 1e-3 * v(VDD)
RPOLE PRODUCT POLE 1k
CPOLE POLE VSS 15.9155p
BOUTP IOUTP VSS I = 50e-6 - 10e-6 * v(POLE)
BOUTN IOUTN VSS I = 50e-6 + 10e-6 * v(POLE)
.ends synapse
