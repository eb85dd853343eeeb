* Stand-in synapse for the measure tests, written by tests/cases/measure/make_cases.py
.subckt npn13G2 c b e bn Nx=1 le=0.9u we=0.07u
Rce c e 100k
.ends npn13G2

.subckt tail c b
XQT1 c b e1 0 npn13G2 Nx=1 le=0.9u
+ we=0.07u
RE e1 0 10k
.ends tail

.subckt quad C1 B1 E1 B2 E2 VSS
XQA1 C1 B1 E1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 C1 B2
+ E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends quad

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQUAD C1 XP WP XN WN VSS quad
RC VDD C1 20k
XT1 VDD IBIAS tail
* outputs from x = 10 v(XP,XN) and w = 10 v(WP,WN)
BOUTP IOUTP VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ - 0.5 * (0.98 * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6
+ + 0 * 1e2 * v(XP,XN) * v(XP,XN) + 0 * 1e3 * v(XP,XN) * v(XP,XN) * v(XP,XN))
BOUTN IOUTN VSS I = 50e-6 + 50e-6 * v(XP,XN)
+ + 0.5 * (0.98 * 20e-6 * 100 * v(XP,XN) * v(WP,WN) + 1e-6 * v(WP,WN) + 0.1e-6
+ + 0 * 1e2 * v(XP,XN) * v(XP,XN) + 0 * 1e3 * v(XP,XN) * v(XP,XN) * v(XP,XN))
.ends synapse
