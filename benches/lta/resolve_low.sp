LTA decision at 0.1 uA against 0.11 uA, both orders

.param ismall=0.1u ilarge=0.11u
.csparam stop=400n

* cells, one for each order
VDUT VDD 0 {vdd}
VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1 2)
XDUT INA INB 0 RST SA SB VDD 0 lta
XSWAP SWA SWB 0 RST SWSA SWSB VDD 0 lta

* input mirrors
VBUS VBUS 0 {vdd}
IRS RS 0 {ismall}
XPRS RS RS VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IRL RL 0 {ilarge}
XPRL RL RL VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOA INA RS VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOB INB RL VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPSA SWA RL VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPSB SWB RS VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
save v(ina) v(inb) v(swa) v(swb) v(vdd)
tran 1n $&stop
let last = length(v(ina)) - 1
let supply = v(vdd)[last]

* right when the smaller input is low and the larger at the rail
let right = (v(ina)[last] lt 0.5 * supply) * (v(inb)[last] ge 0.95 * supply)
let swapped_right = (v(swb)[last] lt 0.5 * supply) * (v(swa)[last] ge 0.95 * supply)
let errors = 2 - right - swapped_right
print errors
.endc
.end
