Booster knee, IN swept with RST low

* keeper alone
VDUT VDD 0 {vdd}
VRST RST 0 0
XDUT INTO RST S VDD 0 booster

* input held by a source, keeper current read through a zero-volt sense
VIN IN 0 0
VSENSE INTO IN 0

.control
* The knee is where the current into IN reaches 1 % of the input, 10 nA for
* 1 uA and 200 nA for 20 uA. The sweep stops at the lowest corner supply,
* above every knee.
dc VIN 0 3 0.001
let boost = i(vsense)
meas dc knee_1ua_v when boost=10n cross=1
meas dc knee_20ua_v when boost=200n cross=1
meas dc threshold_v when v(s)=v(in) cross=1
.endc
.end
