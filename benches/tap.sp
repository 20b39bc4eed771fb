imshift_tap bench: current drawn from VDD and VDDH

* Each supply's current counts by its size, so a short from VDDH to VDD,
* whose current never reaches VSS, fails the row as well.
VVDD vdd 0 dc {vdd}
VVDDH vddh 0 dc {vddh}
XDUT vdd vddh 0 imshift_tap

.control
set num_threads=1
op
let leakage_na = (abs(i(vvdd)) + abs(i(vvddh))) * 1e9
echo "leakage_na = $&leakage_na"
.endc

.end
