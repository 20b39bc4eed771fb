imshift_tap bench: current from VDD and VDDH into VSS

VVDD vdd 0 dc {vdd}
VVDDH vddh 0 dc {vddh}
XDUT vdd vddh 0 imshift_tap

.control
set num_threads=1
op
let leakage_na = -(i(vvdd) + i(vvddh)) * 1e9
echo "leakage_na = $&leakage_na"
.endc

.end
