* synapse thd stand-in for the measure tests, written by tests/cases/measure/make_cases.py
.include cells.spice
.param vdd=3.3
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
VBIAS IBIAS 0 0.8
VX x 0 SIN(0 0.8 100k)
VW w 0 0.8
BXP XP 0 V = 1.6 + 0.05 * v(x)
BXN XN 0 V = 1.6 - 0.05 * v(x)
BWP WP 0 V = 1.6 + 0.05 * v(w)
BWN WN 0 V = 1.6 - 0.05 * v(w)
XDUT VDD 0 XP XN WP
+ WN IBIAS IOUTP IOUTN synapse
.control
set filetype=ascii
option reltol=1e-7
tran 78.125n 50u 10u 78.125n
write thd_native.raw all
linearize
write thd.raw all
.endc
.end
