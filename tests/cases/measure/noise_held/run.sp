* synapse noise stand-in for the measure tests, written by tests/cases/measure/make_cases.py
.include cells.spice
.param vdd=3.3
VDD VDD 0 {vdd}
VOUTP IOUTP 0 {vdd/2}
VOUTN IOUTN 0 {vdd/2}
VBIAS IBIAS 0 0.8
VX x 0 0 ac 1
VW w 0 0
BXP XP 0 V = 1.6 + 0.05 * v(x)
BXN XN 0 V = 1.6 - 0.05 * v(x)
BWP WP 0 V = 1.6 + 0.05 * v(w)
BWN WN 0 V = 1.6 - 0.05 * v(w)
XDUT VDD 0 XP XN WP
+ WN IBIAS IOUTP IOUTN synapse
.control
set filetype=ascii
foreach xvalue 0 1 -1
  foreach wvalue 0 1 -1
    alter vx dc = $xvalue
    alter vw dc = $wvalue
    op
    write noise_op_x{$xvalue}_w{$wvalue}.raw all
    noise v(IOUTN, IOUTP) VX dec 20 1 1e6
    write noise_total_x{$xvalue}_w{$wvalue}.raw all
    setplot previous
    write noise_x{$xvalue}_w{$wvalue}.raw all
    destroy all
  end
end
.endc
.end
