* lta with wiring on INA only, written by hand for the tests of rodmin.extracted
.subckt lta INA INB OUT RST VREF VDD VSS
Cw1 INA RST 1e-15
Cw3 INA VSS 4e-15
.ends lta
