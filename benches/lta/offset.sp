LTA input-referred offset at 5 uA

.param ia=5u ratio=1
.csparam lowest=0.6 highest=1.4 steps=10

* cell
VDUT VDD 0 {vdd}
VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1u 2u)
VOUT OUT 0 0
XDUT INA INB OUT RST SA SB VDD 0 lta

* input mirrors
VBUS VBUS 0 {vdd}
IRA RA 0 {ia}
XPRA RA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOA INA RA VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
IRB RB 0 {ia*ratio}
XPRB RB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0
XPOB INB RB VBUS VBUS sg13_hv_pmos w=2u l=2u mm_ok=0

.control
save v(ina) v(inb)

* bisection of INB over INA
* Each tran plot is destroyed once its decision is read, so that the bracket
* stays in the const plot where the loop finds it.
let lo = lowest
let hi = highest
let step = 0
while step lt steps
  let mid = (lo + hi) / 2
  alterparam ratio = $&mid
  reset
  tran 0.1n 50n
  let last = length(v(ina)) - 1
  let ina_selected = v(ina)[last] lt v(inb)[last]
  set ina_selected = $&ina_selected
  destroy all
  if $ina_selected
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* trip or the range end
let width = (highest - lowest) / 2^steps
let trip = (lo + hi) / 2
if hi lt lowest + 1.5 * width
  let trip = lowest
end
if lo gt highest - 1.5 * width
  let trip = highest
end
let offset_pct = (trip - 1) * 100
print offset_pct
.endc
.end
