LTA layer drop at 10 uA against 11 uA

.param iselected=10u irejected=11u

* cell
VDUT VDD 0 {vdd}
VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1u 2u)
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
save v(ina) v(inb) v(out)
tran 0.1n 150n
let last = length(v(ina)) - 1
let drop_v = v(ina)[last] - v(out)[last]
print drop_v
.endc
.end
