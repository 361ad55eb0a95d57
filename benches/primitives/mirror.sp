Output over input of mirror_pmos and mirror_nmos at 2 uA and 20 uA

* The PMOS row mirror's output sits near the tree's input levels, and the NMOS bias
* mirror's output near the drains of the unit devices under a row line.
.param low=2u high=20u row_output=1.0 bias_output=1.2

VDUT VDD 0 {vdd}

* PMOS row mirror
IRP2 RIN2 0 {low}
XRP2 RIN2 ROUT2 VDD mirror_pmos
VRP2 ROUT2 0 {row_output}
IRP20 RIN20 0 {high}
XRP20 RIN20 ROUT20 VDD mirror_pmos
VRP20 ROUT20 0 {row_output}

* NMOS bias mirror
IBN2 VDD BIN2 {low}
XBN2 BIN2 BOUT2 0 mirror_nmos
VBN2 BOUT2 0 {bias_output}
IBN20 VDD BIN20 {high}
XBN20 BIN20 BOUT20 0 mirror_nmos
VBN20 BOUT20 0 {bias_output}

.control
op

* Current into a PMOS output's holding source is positive, and an NMOS output draws from its source.
let row_2ua_pct = (i(vrp2) / 2e-6 - 1) * 100
let row_20ua_pct = (i(vrp20) / 20e-6 - 1) * 100
let bias_2ua_pct = (-i(vbn2) / 2e-6 - 1) * 100
let bias_20ua_pct = (-i(vbn20) / 20e-6 - 1) * 100
let row_gate_20ua_v = v(vdd) - v(rin20)
let bias_gate_20ua_v = v(bin20)
print row_2ua_pct row_20ua_pct bias_2ua_pct bias_20ua_pct row_gate_20ua_v bias_gate_20ua_v
.endc
.end
