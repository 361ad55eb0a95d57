tree16 supply current in reset
* written by rodmin.benches, do not edit

.option reltol=1e-4 method=gear rshunt=1e11
* tree, VDD pin measured alone
VSUPPLY VSUPPLY 0 {vdd}
VIDD VSUPPLY VDD 0
XDUT IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN8 WIN9 WIN10 WIN11 WIN12 WIN13 WIN14 WIN15 RESET VDD 0 tree16
VRESET RESET 0 {vdd}

* input mirrors
VBUS VBUS 0 {vdd}
IR0 R0 0 PWL(0 1.1077e-05)
XPR0 R0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO0 IN0 R0 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR1 R1 0 PWL(0 1.1132e-05)
XPR1 R1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO1 IN1 R1 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR2 R2 0 PWL(0 1.1022e-05)
XPR2 R2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO2 IN2 R2 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR3 R3 0 PWL(0 1.1099e-05)
XPR3 R3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO3 IN3 R3 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR4 R4 0 PWL(0 1.1165e-05)
XPR4 R4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO4 IN4 R4 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR5 R5 0 PWL(0 1e-05)
XPR5 R5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO5 IN5 R5 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR6 R6 0 PWL(0 1.1055e-05)
XPR6 R6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO6 IN6 R6 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR7 R7 0 PWL(0 1.1121e-05)
XPR7 R7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO7 IN7 R7 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR8 R8 0 PWL(0 1.1033e-05)
XPR8 R8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO8 IN8 R8 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR9 R9 0 PWL(0 1.1154e-05)
XPR9 R9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO9 IN9 R9 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR10 R10 0 PWL(0 1.1088e-05)
XPR10 R10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO10 IN10 R10 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR11 R11 0 PWL(0 1.1011e-05)
XPR11 R11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO11 IN11 R11 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR12 R12 0 PWL(0 1.111e-05)
XPR12 R12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO12 IN12 R12 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR13 R13 0 PWL(0 1.1066e-05)
XPR13 R13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO13 IN13 R13 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR14 R14 0 PWL(0 1.1143e-05)
XPR14 R14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO14 IN14 R14 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IR15 R15 0 PWL(0 1.1044e-05)
XPR15 R15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPO15 IN15 R15 VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
op
let idd_ua = i(vidd) * 1e6
print idd_ua
.endc
.end
