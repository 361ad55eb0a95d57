LTA input-referred offset at 5 uA

.param ia=5u ratio=1

* cell
VDUT VDD 0 {vdd}
VREF VREF 0 {vref_layer1}
VRST RST 0 PULSE({vdd} 0 1n 0.1n 0.1n 1u 2u)
VOUT OUT 0 0
XDUT INA INB OUT RST VREF VDD 0 lta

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
* Each tran plot is destroyed after its decision is read, so that lo and hi
* stay in the const plot where the loop can see them.
let lo = 0.6
let hi = 1.4
let step = 0
while step lt 10
  let mid = (lo + hi) / 2
  alterparam ratio = $&mid
  reset
  tran 0.1n 50n
  let last = length(v(ina)) - 1
  let agrees = v(ina)[last] lt v(inb)[last]
  set agrees = $&agrees
  destroy all
  if $agrees
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* trip or the range end
let trip = (lo + hi) / 2
if hi lt 0.6 + 0.002
  let trip = 0.6
end
if lo gt 1.4 - 0.002
  let trip = 1.4
end
let offset_pct = (trip - 1) * 100
print offset_pct
.endc
.end
