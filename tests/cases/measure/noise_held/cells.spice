* Stand-in synapse for the noise tests, written by tests/cases/measure/make_cases.py
.subckt npn13G2 c b e bn Nx=1 le=0.9u we=0.07u
Rce c e 100k
.ends npn13G2

.subckt synapse VDD VSS XP XN WP WN IBIAS IOUTP IOUTN
XQ1 VDD IBIAS IBIAS VSS npn13G2 Nx=1 le=0.9u we=0.07u
RXP XP VSS 10k
RXN XN VSS 10k
RWP WP VSS 10k
RWN WN VSS 10k
RNOISE IOUTN VSS 20k
.ends synapse
