* imshift_iso bench: supply current in each of the four (A, EN) states, and the worst of them
* A and EN are held by ideal sources at 0 or VDDH; each figure counts VDD, VDDH and both
* input sources (finding R5). An operating point stands in for a long hold, as nothing moves.
.csparam vddh_c = {vddh}
Vl l 0 {vdd}
Vh h 0 {vddh}
Va a 0 0
Ven en 0 0
XDUT a en x l h 0 imshift_iso

.control
set num_threads=1
* each op makes a new plot, so every state's figure is kept in a variable
op
let s = -(i(vl) + i(vh) + i(va) + i(ven)) * 1e9
set s00 = "$&s"
alter ven dc = $&vddh_c
op
let s = -(i(vl) + i(vh) + i(va) + i(ven)) * 1e9
set s01 = "$&s"
alter va dc = $&vddh_c
alter ven dc = 0
op
let s = -(i(vl) + i(vh) + i(va) + i(ven)) * 1e9
set s10 = "$&s"
alter ven dc = $&vddh_c
op
let s = -(i(vl) + i(vh) + i(va) + i(ven)) * 1e9
set s11 = "$&s"
echo "static_00_na = $s00"
echo "static_01_na = $s01"
echo "static_10_na = $s10"
echo "static_11_na = $s11"
* pick: the worst of the four states
let static_max_na = $s00
let other = $s01
if other gt static_max_na
  let static_max_na = other
end
let other = $s10
if other gt static_max_na
  let static_max_na = other
end
let other = $s11
if other gt static_max_na
  let static_max_na = other
end
* pick: end
echo "static_max_na = $&static_max_na"
.endc
.end
