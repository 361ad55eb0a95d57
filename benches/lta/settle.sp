LTA settling at 10 uA against 11 uA, second of two comparisons

* comparison schedule
.param edge=0.1n first=1n busy=100n window=150n
.param rise={first + busy}
.param second={rise + edge + reset_high_ns*1n}
.csparam start={second + edge/2} stop={second + window} window={window}

* cell
VDUT VDD 0 {vdd}
VRST RST 0 PWL(0 {vdd} {first} {vdd} {first + edge} 0 {rise} 0 {rise + edge} {vdd}
+ {second} {vdd} {second + edge} 0)
VOUT OUT 0 0
XDUT INA INB OUT RST SA SB VDD 0 lta

* input mirrors
* INA is the judged loser and INB the runner-up. In the first comparison INA
* carries 20 uA and INB is the least input, so a cell that keeps its previous
* decision selects the wrong input in the second.
VBUS VBUS 0 {vdd}
IRA RA 0 PWL(0 20u {rise} 20u {rise + edge} 10u)
XPRA RA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOA INA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IRB RB 0 PWL(0 10u {rise} 10u {rise + edge} 11u)
XPRB RB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOB INB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
save v(ina) v(inb) v(out) v(vdd)
tran 0.05n $&stop
let last = length(v(ina)) - 1
let supply = v(vdd)[last]
let drop = v(ina)[last] - v(out)[last]

* last time outside the rails
let judged = time ge start
let rejected_low = v(inb) lt 0.95 * supply
let selected_high = v(ina) - v(out) gt drop + 0.05 * supply
let settle_ns = vecmax(time * judged * (rejected_low + selected_high gt 0)) * 1e9 - start * 1e9

* A wrong or missing decision reports the whole window.
let right = (v(inb)[last] ge 0.95 * supply) * (v(ina)[last] - v(out)[last] lt 0.5 * supply)
if right eq 0
  let settle_ns = window * 1e9
end
print settle_ns
.endc
.end
