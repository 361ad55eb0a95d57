* lta extracted with wire resistance, written by hand for the tests of rodmin.extracted
.subckt lta INA INB OUT RST VREF VDD VSS
Rw0 INA INA__label0xn3 12.5
Rw1 INB INB__label1xn0 12.5
Cw0 INA__label0xn3 INB__label1xn0 2e-15
Cw1 INA__label0xn3 RST__label4xn0 1e-15
Cw2 INA RST__label4xn1 0.5e-15
Cw3 INB__label1xn0 RST 3e-15
Cw4 INA__label0xt2 VSS 4e-15
Cw5 OUT__label2xn2 INB__label1xn4 1e-15
.ends lta
