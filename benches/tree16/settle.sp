tree16 settling at 10 uA, second and fourth of four comparisons
* written by rodmin.benches, do not edit

.option reltol=1e-4 method=gear rshunt=1e11 trtol=1 klu
.param edge=1n slew=1n first=1n read={150*1n} lead=20n high={reset_high_ns*1n}
.param period={read + lead + 2*edge + high}
.csparam stop={first + 4*period} supply={vdd} window=150
.csparam start0={first + 0*period + edge/2}
.csparam start1={first + 1*period + edge/2}
.csparam start2={first + 2*period + edge/2}
.csparam start3={first + 3*period + edge/2}

* tree
VSUPPLY VDD 0 {vdd}
XDUT IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN8 WIN9 WIN10 WIN11 WIN12 WIN13 WIN14 WIN15 RESET VDD 0 tree16
VRESET RESET 0 PWL(0 {vdd}
+ {first + 0*period} {vdd} {first + 0*period + edge} 0 {first + 0*period + edge + read + lead} 0 {first + 0*period + 2*edge + read + lead} {vdd}
+ {first + 1*period} {vdd} {first + 1*period + edge} 0 {first + 1*period + edge + read + lead} 0 {first + 1*period + 2*edge + read + lead} {vdd}
+ {first + 2*period} {vdd} {first + 2*period + edge} 0 {first + 2*period + edge + read + lead} 0 {first + 2*period + 2*edge + read + lead} {vdd}
+ {first + 3*period} {vdd} {first + 3*period + edge} 0 {first + 3*period + edge + read + lead} 0 {first + 3*period + 2*edge + read + lead} {vdd})

* input mirrors, switched while RESET rises
VBUS VBUS 0 {vdd}
IR0 R0 0 PWL(0 1.1077e-05 {first + 1*period + edge + read} 1.1077e-05 {first + 1*period + edge + read + slew} 1e-05 {first + 2*period + edge + read} 1e-05 {first + 2*period + edge + read + slew} 1.1e-05)
XPR0 R0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO0 IN0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR1 R1 0 PWL(0 1.1132e-05 {first + 1*period + edge + read} 1.1132e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR1 R1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO1 IN1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR2 R2 0 PWL(0 1.1022e-05 {first + 1*period + edge + read} 1.1022e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR2 R2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO2 IN2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR3 R3 0 PWL(0 1.1099e-05 {first + 1*period + edge + read} 1.1099e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR3 R3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO3 IN3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR4 R4 0 PWL(0 1.1165e-05 {first + 1*period + edge + read} 1.1165e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR4 R4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO4 IN4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR5 R5 0 PWL(0 2e-05 {first + 0*period + edge + read} 2e-05 {first + 0*period + edge + read + slew} 1e-05 {first + 1*period + edge + read} 1e-05 {first + 1*period + edge + read + slew} 2e-05 {first + 2*period + edge + read} 2e-05 {first + 2*period + edge + read + slew} 1e-05)
XPR5 R5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO5 IN5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR6 R6 0 PWL(0 1.1055e-05 {first + 1*period + edge + read} 1.1055e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR6 R6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO6 IN6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR7 R7 0 PWL(0 1.1121e-05 {first + 1*period + edge + read} 1.1121e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR7 R7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO7 IN7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR8 R8 0 PWL(0 1.1033e-05 {first + 1*period + edge + read} 1.1033e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR8 R8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO8 IN8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR9 R9 0 PWL(0 1.1154e-05 {first + 1*period + edge + read} 1.1154e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR9 R9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO9 IN9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR10 R10 0 PWL(0 1.1088e-05 {first + 1*period + edge + read} 1.1088e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR10 R10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO10 IN10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR11 R11 0 PWL(0 1e-05 {first + 0*period + edge + read} 1e-05 {first + 0*period + edge + read + slew} 1.1011e-05 {first + 1*period + edge + read} 1.1011e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR11 R11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO11 IN11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR12 R12 0 PWL(0 1.111e-05 {first + 1*period + edge + read} 1.111e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR12 R12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO12 IN12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR13 R13 0 PWL(0 1.1066e-05 {first + 1*period + edge + read} 1.1066e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR13 R13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO13 IN13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR14 R14 0 PWL(0 1.1143e-05 {first + 1*period + edge + read} 1.1143e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR14 R14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO14 IN14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR15 R15 0 PWL(0 1.1044e-05 {first + 1*period + edge + read} 1.1044e-05 {first + 1*period + edge + read + slew} 1.1e-05)
XPR15 R15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO15 IN15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
save v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15) v(xdut.n2_0) v(xdut.n2_1) v(xdut.n2_2) v(xdut.n2_3) v(xdut.n2_4) v(xdut.n2_5) v(xdut.n2_6) v(xdut.n2_7) v(xdut.n3_0) v(xdut.n3_1) v(xdut.n3_2) v(xdut.n3_3) v(xdut.n4_0) v(xdut.n4_1) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15)
* The settle time is read from the time points, so the step is held to 0.2 ns.
tran 0.2n $&stop

* comparison 2, judged from the falling RESET
let finish = start1 + window * 1e-9
let judged = (time ge start1) * (time le finish)
let outside = 0 * time
meas tran end_in0 find v(in0) at=$&finish
let outside = outside + (v(in0) lt 0.95 * supply)
meas tran end_in1 find v(in1) at=$&finish
let outside = outside + (v(in1) lt 0.95 * supply)
meas tran end_in2 find v(in2) at=$&finish
let outside = outside + (v(in2) lt 0.95 * supply)
meas tran end_in3 find v(in3) at=$&finish
let outside = outside + (v(in3) lt 0.95 * supply)
meas tran end_in4 find v(in4) at=$&finish
let outside = outside + (v(in4) lt 0.95 * supply)
meas tran end_in5 find v(in5) at=$&finish
let outside = outside + (v(in5) gt end_in5 + 0.05 * supply)
meas tran end_in6 find v(in6) at=$&finish
let outside = outside + (v(in6) lt 0.95 * supply)
meas tran end_in7 find v(in7) at=$&finish
let outside = outside + (v(in7) lt 0.95 * supply)
meas tran end_in8 find v(in8) at=$&finish
let outside = outside + (v(in8) lt 0.95 * supply)
meas tran end_in9 find v(in9) at=$&finish
let outside = outside + (v(in9) lt 0.95 * supply)
meas tran end_in10 find v(in10) at=$&finish
let outside = outside + (v(in10) lt 0.95 * supply)
meas tran end_in11 find v(in11) at=$&finish
let outside = outside + (v(in11) lt 0.95 * supply)
meas tran end_in12 find v(in12) at=$&finish
let outside = outside + (v(in12) lt 0.95 * supply)
meas tran end_in13 find v(in13) at=$&finish
let outside = outside + (v(in13) lt 0.95 * supply)
meas tran end_in14 find v(in14) at=$&finish
let outside = outside + (v(in14) lt 0.95 * supply)
meas tran end_in15 find v(in15) at=$&finish
let outside = outside + (v(in15) lt 0.95 * supply)
meas tran end_n2_0 find v(xdut.n2_0) at=$&finish
let outside = outside + (v(xdut.n2_0) lt 0.95 * supply)
meas tran end_n2_1 find v(xdut.n2_1) at=$&finish
let outside = outside + (v(xdut.n2_1) lt 0.95 * supply)
meas tran end_n2_2 find v(xdut.n2_2) at=$&finish
let outside = outside + (v(xdut.n2_2) gt end_n2_2 + 0.05 * supply)
meas tran end_n2_3 find v(xdut.n2_3) at=$&finish
let outside = outside + (v(xdut.n2_3) lt 0.95 * supply)
meas tran end_n2_4 find v(xdut.n2_4) at=$&finish
let outside = outside + (v(xdut.n2_4) lt 0.95 * supply)
meas tran end_n2_5 find v(xdut.n2_5) at=$&finish
let outside = outside + (v(xdut.n2_5) lt 0.95 * supply)
meas tran end_n2_6 find v(xdut.n2_6) at=$&finish
let outside = outside + (v(xdut.n2_6) lt 0.95 * supply)
meas tran end_n2_7 find v(xdut.n2_7) at=$&finish
let outside = outside + (v(xdut.n2_7) lt 0.95 * supply)
meas tran end_n3_0 find v(xdut.n3_0) at=$&finish
let outside = outside + (v(xdut.n3_0) lt 0.95 * supply)
meas tran end_n3_1 find v(xdut.n3_1) at=$&finish
let outside = outside + (v(xdut.n3_1) gt end_n3_1 + 0.05 * supply)
meas tran end_n3_2 find v(xdut.n3_2) at=$&finish
let outside = outside + (v(xdut.n3_2) lt 0.95 * supply)
meas tran end_n3_3 find v(xdut.n3_3) at=$&finish
let outside = outside + (v(xdut.n3_3) lt 0.95 * supply)
meas tran end_n4_0 find v(xdut.n4_0) at=$&finish
let outside = outside + (v(xdut.n4_0) gt end_n4_0 + 0.05 * supply)
meas tran end_n4_1 find v(xdut.n4_1) at=$&finish
let outside = outside + (v(xdut.n4_1) lt 0.95 * supply)
meas tran end_w0 find v(win0) at=$&finish
let outside = outside + (v(win0) gt 0.1 * supply)
meas tran end_w1 find v(win1) at=$&finish
let outside = outside + (v(win1) gt 0.1 * supply)
meas tran end_w2 find v(win2) at=$&finish
let outside = outside + (v(win2) gt 0.1 * supply)
meas tran end_w3 find v(win3) at=$&finish
let outside = outside + (v(win3) gt 0.1 * supply)
meas tran end_w4 find v(win4) at=$&finish
let outside = outside + (v(win4) gt 0.1 * supply)
meas tran end_w5 find v(win5) at=$&finish
let outside = outside + (v(win5) lt 0.9 * supply)
meas tran end_w6 find v(win6) at=$&finish
let outside = outside + (v(win6) gt 0.1 * supply)
meas tran end_w7 find v(win7) at=$&finish
let outside = outside + (v(win7) gt 0.1 * supply)
meas tran end_w8 find v(win8) at=$&finish
let outside = outside + (v(win8) gt 0.1 * supply)
meas tran end_w9 find v(win9) at=$&finish
let outside = outside + (v(win9) gt 0.1 * supply)
meas tran end_w10 find v(win10) at=$&finish
let outside = outside + (v(win10) gt 0.1 * supply)
meas tran end_w11 find v(win11) at=$&finish
let outside = outside + (v(win11) gt 0.1 * supply)
meas tran end_w12 find v(win12) at=$&finish
let outside = outside + (v(win12) gt 0.1 * supply)
meas tran end_w13 find v(win13) at=$&finish
let outside = outside + (v(win13) gt 0.1 * supply)
meas tran end_w14 find v(win14) at=$&finish
let outside = outside + (v(win14) gt 0.1 * supply)
meas tran end_w15 find v(win15) at=$&finish
let outside = outside + (v(win15) gt 0.1 * supply)
let settle_ns = vecmax(time * judged * (outside gt 0)) * 1e9 - start1 * 1e9
* A wrong or missing pick reports the whole window.
let right = ((end_w5 ge 0.9 * supply) * (end_w0 le 0.1 * supply) * (end_w1 le 0.1 * supply) * (end_w2 le 0.1 * supply) * (end_w3 le 0.1 * supply) * (end_w4 le 0.1 * supply) * (end_w6 le 0.1 * supply) * (end_w7 le 0.1 * supply) * (end_w8 le 0.1 * supply) * (end_w9 le 0.1 * supply) * (end_w10 le 0.1 * supply) * (end_w11 le 0.1 * supply) * (end_w12 le 0.1 * supply) * (end_w13 le 0.1 * supply) * (end_w14 le 0.1 * supply) * (end_w15 le 0.1 * supply))
if right eq 0
  let settle_ns = window
end
print settle_ns

* comparison 4, judged from the falling RESET
let finish = start3 + window * 1e-9
let judged = (time ge start3) * (time le finish)
let outside = 0 * time
meas tran end_in0 find v(in0) at=$&finish
let outside = outside + (v(in0) lt 0.95 * supply)
meas tran end_in1 find v(in1) at=$&finish
let outside = outside + (v(in1) lt 0.95 * supply)
meas tran end_in2 find v(in2) at=$&finish
let outside = outside + (v(in2) lt 0.95 * supply)
meas tran end_in3 find v(in3) at=$&finish
let outside = outside + (v(in3) lt 0.95 * supply)
meas tran end_in4 find v(in4) at=$&finish
let outside = outside + (v(in4) lt 0.95 * supply)
meas tran end_in5 find v(in5) at=$&finish
let outside = outside + (v(in5) gt end_in5 + 0.05 * supply)
meas tran end_in6 find v(in6) at=$&finish
let outside = outside + (v(in6) lt 0.95 * supply)
meas tran end_in7 find v(in7) at=$&finish
let outside = outside + (v(in7) lt 0.95 * supply)
meas tran end_in8 find v(in8) at=$&finish
let outside = outside + (v(in8) lt 0.95 * supply)
meas tran end_in9 find v(in9) at=$&finish
let outside = outside + (v(in9) lt 0.95 * supply)
meas tran end_in10 find v(in10) at=$&finish
let outside = outside + (v(in10) lt 0.95 * supply)
meas tran end_in11 find v(in11) at=$&finish
let outside = outside + (v(in11) lt 0.95 * supply)
meas tran end_in12 find v(in12) at=$&finish
let outside = outside + (v(in12) lt 0.95 * supply)
meas tran end_in13 find v(in13) at=$&finish
let outside = outside + (v(in13) lt 0.95 * supply)
meas tran end_in14 find v(in14) at=$&finish
let outside = outside + (v(in14) lt 0.95 * supply)
meas tran end_in15 find v(in15) at=$&finish
let outside = outside + (v(in15) lt 0.95 * supply)
meas tran end_n2_0 find v(xdut.n2_0) at=$&finish
let outside = outside + (v(xdut.n2_0) lt 0.95 * supply)
meas tran end_n2_1 find v(xdut.n2_1) at=$&finish
let outside = outside + (v(xdut.n2_1) lt 0.95 * supply)
meas tran end_n2_2 find v(xdut.n2_2) at=$&finish
let outside = outside + (v(xdut.n2_2) gt end_n2_2 + 0.05 * supply)
meas tran end_n2_3 find v(xdut.n2_3) at=$&finish
let outside = outside + (v(xdut.n2_3) lt 0.95 * supply)
meas tran end_n2_4 find v(xdut.n2_4) at=$&finish
let outside = outside + (v(xdut.n2_4) lt 0.95 * supply)
meas tran end_n2_5 find v(xdut.n2_5) at=$&finish
let outside = outside + (v(xdut.n2_5) lt 0.95 * supply)
meas tran end_n2_6 find v(xdut.n2_6) at=$&finish
let outside = outside + (v(xdut.n2_6) lt 0.95 * supply)
meas tran end_n2_7 find v(xdut.n2_7) at=$&finish
let outside = outside + (v(xdut.n2_7) lt 0.95 * supply)
meas tran end_n3_0 find v(xdut.n3_0) at=$&finish
let outside = outside + (v(xdut.n3_0) lt 0.95 * supply)
meas tran end_n3_1 find v(xdut.n3_1) at=$&finish
let outside = outside + (v(xdut.n3_1) gt end_n3_1 + 0.05 * supply)
meas tran end_n3_2 find v(xdut.n3_2) at=$&finish
let outside = outside + (v(xdut.n3_2) lt 0.95 * supply)
meas tran end_n3_3 find v(xdut.n3_3) at=$&finish
let outside = outside + (v(xdut.n3_3) lt 0.95 * supply)
meas tran end_n4_0 find v(xdut.n4_0) at=$&finish
let outside = outside + (v(xdut.n4_0) gt end_n4_0 + 0.05 * supply)
meas tran end_n4_1 find v(xdut.n4_1) at=$&finish
let outside = outside + (v(xdut.n4_1) lt 0.95 * supply)
meas tran end_w0 find v(win0) at=$&finish
let outside = outside + (v(win0) gt 0.1 * supply)
meas tran end_w1 find v(win1) at=$&finish
let outside = outside + (v(win1) gt 0.1 * supply)
meas tran end_w2 find v(win2) at=$&finish
let outside = outside + (v(win2) gt 0.1 * supply)
meas tran end_w3 find v(win3) at=$&finish
let outside = outside + (v(win3) gt 0.1 * supply)
meas tran end_w4 find v(win4) at=$&finish
let outside = outside + (v(win4) gt 0.1 * supply)
meas tran end_w5 find v(win5) at=$&finish
let outside = outside + (v(win5) lt 0.9 * supply)
meas tran end_w6 find v(win6) at=$&finish
let outside = outside + (v(win6) gt 0.1 * supply)
meas tran end_w7 find v(win7) at=$&finish
let outside = outside + (v(win7) gt 0.1 * supply)
meas tran end_w8 find v(win8) at=$&finish
let outside = outside + (v(win8) gt 0.1 * supply)
meas tran end_w9 find v(win9) at=$&finish
let outside = outside + (v(win9) gt 0.1 * supply)
meas tran end_w10 find v(win10) at=$&finish
let outside = outside + (v(win10) gt 0.1 * supply)
meas tran end_w11 find v(win11) at=$&finish
let outside = outside + (v(win11) gt 0.1 * supply)
meas tran end_w12 find v(win12) at=$&finish
let outside = outside + (v(win12) gt 0.1 * supply)
meas tran end_w13 find v(win13) at=$&finish
let outside = outside + (v(win13) gt 0.1 * supply)
meas tran end_w14 find v(win14) at=$&finish
let outside = outside + (v(win14) gt 0.1 * supply)
meas tran end_w15 find v(win15) at=$&finish
let outside = outside + (v(win15) gt 0.1 * supply)
let settle_ns = vecmax(time * judged * (outside gt 0)) * 1e9 - start3 * 1e9
* A wrong or missing pick reports the whole window.
let right = ((end_w5 ge 0.9 * supply) * (end_w0 le 0.1 * supply) * (end_w1 le 0.1 * supply) * (end_w2 le 0.1 * supply) * (end_w3 le 0.1 * supply) * (end_w4 le 0.1 * supply) * (end_w6 le 0.1 * supply) * (end_w7 le 0.1 * supply) * (end_w8 le 0.1 * supply) * (end_w9 le 0.1 * supply) * (end_w10 le 0.1 * supply) * (end_w11 le 0.1 * supply) * (end_w12 le 0.1 * supply) * (end_w13 le 0.1 * supply) * (end_w14 le 0.1 * supply) * (end_w15 le 0.1 * supply))
if right eq 0
  let settle_ns = window
end
print settle_ns
.endc
.end
