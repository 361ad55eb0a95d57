Booster knee, IN swept with RST low

* booster and its reference
VDUT VDD 0 {vdd}
* booster reference on its own supply
VGEN VGEN 0 {vdd}
XGEN VREF BIAS VGEN 0 reference
VRST RST 0 0
XDUT INTO RST VREF BIAS VDD 0 booster

* input held by a source, booster current read through a zero-volt sense
VIN IN 0 0
VSENSE INTO IN 0

.control
op
let vref_v = v(vref)
let tail_ua = -i(vdut) * 1e6
print vref_v
print tail_ua

* The knee is where the current into IN reaches 1 % of the input, 10 nA for
* 1 uA and 200 nA for 20 uA. The sweep stops below every VREF plus 1 V.
dc VIN 0 3 0.001
let boost = i(vsense)
meas dc knee_1ua_v when boost=10n cross=1
meas dc knee_20ua_v when boost=200n cross=1
.endc
.end
