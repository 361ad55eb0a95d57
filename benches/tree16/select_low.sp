tree16 selection down to 0.1 uA, the first-family case, read at ten times t_read
* written by rodmin.benches from its 1 chained case, do not edit

.option reltol=1e-4 method=gear rshunt=1e11 trtol=1 klu
.param edge=1n slew=1n first=1n read={10*t_read_ns*1n} lead=500n high={reset_high_ns*1n}
.param period={read + lead + 2*edge + high}
.param warm={t_read_ns*1n} warm_period={warm + lead + 2*edge + high}
.csparam stop={first + warm_period + 1*period} supply={vdd}
.csparam sample1={first + warm_period + 0*period + edge/2 + read}

* tree
VSUPPLY VDD 0 {vdd}
XDUT IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN8 WIN9 WIN10 WIN11 WIN12 WIN13 WIN14 WIN15 RESET VDD 0 tree16
VRESET RESET 0 PWL(0 {vdd}
+ {first + 0*period} {vdd} {first + 0*period + edge} 0 {first + 0*period + edge + warm + lead} 0 {first + 0*period + 2*edge + warm + lead} {vdd}
+ {first + warm_period + 0*period} {vdd} {first + warm_period + 0*period + edge} 0 {first + warm_period + 0*period + edge + read + lead} 0 {first + warm_period + 0*period + 2*edge + read + lead} {vdd})

* input mirrors, switched while RESET rises
VBUS VBUS 0 {vdd}
IR0 R0 0 PWL(0 1.992e-05 {first + 0*period + edge + warm} 1.992e-05 {first + 0*period + edge + warm + slew} 1.1e-07)
XPR0 R0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO0 IN0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR1 R1 0 PWL(0 1.987e-05)
XPR1 R1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO1 IN1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR2 R2 0 PWL(0 1.997e-05)
XPR2 R2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO2 IN2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR3 R3 0 PWL(0 1.99e-05)
XPR3 R3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO3 IN3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR4 R4 0 PWL(0 1e-06 {first + 0*period + edge + warm} 1e-06 {first + 0*period + edge + warm + slew} 1.1e-07)
XPR4 R4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO4 IN4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR5 R5 0 PWL(0 1.999e-05 {first + 0*period + edge + warm} 1.999e-05 {first + 0*period + edge + warm + slew} 1e-07)
XPR5 R5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO5 IN5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR6 R6 0 PWL(0 1.994e-05 {first + 0*period + edge + warm} 1.994e-05 {first + 0*period + edge + warm + slew} 1.1e-07)
XPR6 R6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO6 IN6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR7 R7 0 PWL(0 1.988e-05)
XPR7 R7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO7 IN7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR8 R8 0 PWL(0 1.996e-05 {first + 0*period + edge + warm} 1.996e-05 {first + 0*period + edge + warm + slew} 1.1e-07)
XPR8 R8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO8 IN8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR9 R9 0 PWL(0 1.985e-05)
XPR9 R9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO9 IN9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR10 R10 0 PWL(0 1.991e-05)
XPR10 R10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO10 IN10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR11 R11 0 PWL(0 1.998e-05)
XPR11 R11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO11 IN11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR12 R12 0 PWL(0 1.989e-05)
XPR12 R12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO12 IN12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR13 R13 0 PWL(0 1.993e-05)
XPR13 R13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO13 IN13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR14 R14 0 PWL(0 1.986e-05)
XPR14 R14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO14 IN14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR15 R15 0 PWL(0 1.995e-05)
XPR15 R15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO15 IN15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

* time step of the ties cases
VSTEP STEP 0 PWL(0 0)

.control
save v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15)
tran 1n $&stop
let errors = 0

* first_5_0p1ua: uA 0.11, 19.87, 19.97, 19.9, 0.11, 0.1, 0.11, 19.88, 0.11, 19.85, 19.91, 19.98, 19.89, 19.93, 19.86, 19.95; expected 5
meas tran c1_w0 find v(win0) at=$&sample1
meas tran c1_w1 find v(win1) at=$&sample1
meas tran c1_w2 find v(win2) at=$&sample1
meas tran c1_w3 find v(win3) at=$&sample1
meas tran c1_w4 find v(win4) at=$&sample1
meas tran c1_w5 find v(win5) at=$&sample1
meas tran c1_w6 find v(win6) at=$&sample1
meas tran c1_w7 find v(win7) at=$&sample1
meas tran c1_w8 find v(win8) at=$&sample1
meas tran c1_w9 find v(win9) at=$&sample1
meas tran c1_w10 find v(win10) at=$&sample1
meas tran c1_w11 find v(win11) at=$&sample1
meas tran c1_w12 find v(win12) at=$&sample1
meas tran c1_w13 find v(win13) at=$&sample1
meas tran c1_w14 find v(win14) at=$&sample1
meas tran c1_w15 find v(win15) at=$&sample1
let c1_right = ((c1_w5 ge 0.9 * supply) * (c1_w0 le 0.1 * supply) * (c1_w1 le 0.1 * supply) * (c1_w2 le 0.1 * supply) * (c1_w3 le 0.1 * supply) * (c1_w4 le 0.1 * supply) * (c1_w6 le 0.1 * supply) * (c1_w7 le 0.1 * supply) * (c1_w8 le 0.1 * supply) * (c1_w9 le 0.1 * supply) * (c1_w10 le 0.1 * supply) * (c1_w11 le 0.1 * supply) * (c1_w12 le 0.1 * supply) * (c1_w13 le 0.1 * supply) * (c1_w14 le 0.1 * supply) * (c1_w15 le 0.1 * supply))
if c1_right eq 0
  echo wrong pick in first_5_0p1ua
end
let errors = errors + 1 - c1_right

print errors
.endc
.end
