* two cells of tree16 extracted with wire resistance, written by hand for the tests of rodmin.extracted
* C1_0 (IN0, IN1): IN0 8.8 fF, IN1 7.5 fF, INB - INA -1.3 fF
* C2_0 (n2_0, n2_1): n2_0 14.0 fF, n2_1 14.6 fF, INB - INA +0.6 fF
.subckt tree16 IN0 IN1 IN2 IN3 RESET VDD VSS
X0 IN0__label0xt1 IN1__label1xt2 n2_0__label4xt0 VSS sg13_hv_nmos w=0.75u l=1.5u
Rw0 IN0 IN0__label0xn1 12.5
Rw1 IN1 IN1__label1xt2 12.5
Rw2 n2_1 n2_1__label5xn0 20.0
Cw0 IN0 IN1 3e-15
Cw1 IN0__label0xn1 VSS 5e-15
Cw2 IN1 VSS__label9xt0 4.5e-15
Cw3 IN0 RST1 1e-15
Cw4 IN1__label1xt2 rst1 1e-15
Cw5 IN0 n2_0 2e-15
Cw6 IN1 n2_0__label4xt0 2e-15
Cw7 IN0 wb0__a_n120_40t0 0.8e-15
Cw8 n2_0 n2_1__label5xn0 1e-15
Cw9 n2_0 VSS 10e-15
Cw10 n2_1 VSS 10e-15
Cw11 n2_1 IN2 2e-15
Cw12 n2_1__label5xn0 IN3 2e-15
Cw13 n2_1__label5xn0 rst2__a_300_n45n2 0.6e-15
.ends tree16
