* imshift_demo: each of the eight channels from its stub input to its bond pad, at DC
* Even channels take VDD and odd channels 0 V, then the other way round, so that two
* neighbouring channels shorted together fight and miss their levels. No load is hung on the
* bond pads. A transient run of the whole extracted tile took over 13 minutes for one corner,
* so the tile is judged on its two operating points.

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Veven ine 0 {vdd}
Vodd ino 0 0
XDUT ine ino ine ino ine ino ine ino pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 vdd vddh 0 imshift_demo

.csparam vdd_c = {vdd}
.csparam vddh_c = {vddh}

.control
set num_threads=1
op
set e0 = "$&v(pad0)"
set e1 = "$&v(pad1)"
set e2 = "$&v(pad2)"
set e3 = "$&v(pad3)"
set e4 = "$&v(pad4)"
set e5 = "$&v(pad5)"
set e6 = "$&v(pad6)"
set e7 = "$&v(pad7)"
alter veven dc = 0
alter vodd dc = $&vdd_c
op
set l0 = "$&v(pad0)"
set l1 = "$&v(pad1)"
set l2 = "$&v(pad2)"
set l3 = "$&v(pad3)"
set l4 = "$&v(pad4)"
set l5 = "$&v(pad5)"
set l6 = "$&v(pad6)"
set l7 = "$&v(pad7)"

* pick: the lowest high level and the highest low level of the eight pads, as shares of VDDH
compose highs values $e0 $l1 $e2 $l3 $e4 $l5 $e6 $l7
compose lows values $l0 $e1 $l2 $e3 $l4 $e5 $l6 $e7
let pad_high = vecmin(highs) / vddh_c
let pad_low = vecmax(lows) / vddh_c
* pick: end

echo "pad_high = $&pad_high"
echo "pad_low = $&pad_low"
.endc
.end
