* synapse noise stand-in for the measure tests, written by tests/cases/measure/make_cases.py
.include cells.spice
.param vdd=3.3
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
VBIAS IBIAS 0 0.8
VX x 0 0 ac 1
VW w 0 1
BXP XP 0 V = 1.6 + 0.05 * v(x)
BXN XN 0 V = 1.6 - 0.05 * v(x)
BWP WP 0 V = 1.6 + 0.05 * v(w)
BWN WN 0 V = 1.6 - 0.05 * v(w)
XDUT VDD 0 XP XN WP
+ WN IBIAS IOUTP IOUTN synapse
.control
set filetype=ascii
op
write noise_op.raw all
noise v(IOUTN, IOUTP) VX dec 20 1 1e6
setplot noise1
write noise.raw all
setplot noise2
write noise_total.raw all
.endc
.end
