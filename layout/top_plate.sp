* dac_array: total capacitance of each top plate, every other net at ac ground

* each top plate driven in turn through 1 ohm
Vtap stap 0 dc 0 ac 0
Vtan stan 0 dc 0 ac 0
Vtbp stbp 0 dc 0 ac 0
Vtbn stbn 0 dc 0 ac 0
Rtap stap tap 1
Rtan stan tan 1
Rtbp stbp tbp 1
Rtbn stbn tbn 1

XDUT tap tan tbp tbn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 dac_array

.control
* every run starts from the constant plot, so a failed run leaves no current to read
destroy all
alter vtap acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtap)) / (2 * pi * 1e6) * 1e15
set cap_tap = "$&c"
alter vtap acmag = 0

destroy all
alter vtan acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtan)) / (2 * pi * 1e6) * 1e15
set cap_tan = "$&c"
alter vtan acmag = 0

destroy all
alter vtbp acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtbp)) / (2 * pi * 1e6) * 1e15
set cap_tbp = "$&c"
alter vtbp acmag = 0

destroy all
alter vtbn acmag = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtbn)) / (2 * pi * 1e6) * 1e15
set cap_tbn = "$&c"
alter vtbn acmag = 0

compose caps values $cap_tap $cap_tan $cap_tbp $cap_tbn
let spread = 100 * (vecmax(caps) - vecmin(caps)) / mean(caps)
echo "cap_tap_ff = $cap_tap"
echo "cap_tan_ff = $cap_tan"
echo "cap_tbp_ff = $cap_tbp"
echo "cap_tbn_ff = $cap_tbn"
echo "tp_match_pct = $&spread"
.endc
.end
