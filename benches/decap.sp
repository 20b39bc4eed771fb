imshift_decap bench: leakage to VSS and the capacitance of each supply to VSS

* Each supply's current counts by its size, as in the tap bench. Each capacitance is one AC point
* at 1 MHz with the AC source on that supply alone, the other supply held at AC ground.
VVDD vdd 0 dc {vdd} ac 0
VVDDH vddh 0 dc {vddh} ac 0
XDUT vdd vddh 0 imshift_decap

.control
set num_threads=1
op
let leakage_na = (abs(i(vvdd)) + abs(i(vvddh))) * 1e9
echo "leakage_na = $&leakage_na"

* A source's current flows into its + node, so a capacitor on the supply gives a negative imaginary
* part; an inductive or missing load gives a figure of zero or below.
alter @vvdd[acmag] = 1
ac lin 1 1meg 1meg
let cap_vdd_pf = -imag(i(vvdd)) / (2 * pi * real(frequency)) * 1e12
echo "cap_vdd_pf = $&cap_vdd_pf"

alter @vvdd[acmag] = 0
alter @vvddh[acmag] = 1
ac lin 1 1meg 1meg
let cap_vddh_pf = -imag(i(vvddh)) / (2 * pi * real(frequency)) * 1e12
echo "cap_vddh_pf = $&cap_vddh_pf"
.endc

.end
