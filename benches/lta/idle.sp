LTA supply current in reset

.param iselected=10u irejected=11u

* cell, VDD pin measured alone
VDUT VSUPPLY 0 {vdd}
VIDD VSUPPLY VDD 0
VRST RST 0 {vdd}
VOUT OUT 0 0
XDUT INA INB OUT RST SA SB VDD 0 lta

* input mirrors
VBUS VBUS 0 {vdd}
IRA RA 0 {iselected}
XPRA RA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOA INA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IRB RB 0 {irejected}
XPRB RB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOB INB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
op
let idd_ua = i(vidd) * 1e6
print idd_ua
.endc
.end
