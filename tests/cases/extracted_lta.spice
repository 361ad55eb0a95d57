* lta, written by hand for the tests of rodmin.extracted
.subckt booster IN RST VREF VDD VSS
Cw0 IN RST 9e-15
.ends booster
.subckt lta INA INB OUT RST VREF VDD VSS
X1 OUT INB INA VSS sg13_hv_nmos w=0.75u l=1.5u
Cw0 INA INB 2e-15
Cw1 INA RST 1e-15
Cw2 RST INB 3e-15
Cw3 INA VSS 4e-15
Cw4 INA RST 0.5e-15
C5 OUT INB 1e-15
.ends lta
