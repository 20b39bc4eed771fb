imshift_halflatch as first planned, schematic bench at tt
* With A high, P stalls near 0.6 V and X stays at VDDH for about 0.3 ms, and when X does fall the cell gives X = !A

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt

.param vdd = 1.20
.param vddh = 3.30
.temp 25
.csparam vdd = {vdd}
.csparam vddh = {vddh}

* supplies and input, A high from 1 ns to 21 ns
VDDC vdd_cell 0 dc {vdd}
VDDHC vddh_cell 0 dc {vddh}
VA a 0 dc 0 pulse(0 {vdd} 1n 20p 20p 19.98n 40n)

* pass 2/0.45, inverter 2/0.45 and 1/0.45, half-latch 0.3/1.0
XPASS a vdd_cell p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XINVN x p 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XINVP x p vddh_cell vddh_cell sg13_hv_pmos w=1u l=0.45u ng=1
XHALF p x vddh_cell vddh_cell sg13_hv_pmos w=0.3u l=1u ng=1

* output load
CLOAD x 0 10f

.control
set num_threads=1

* operating points
* With A high the only operating point has X low, which P reaches by slow
* subthreshold creep through the pass NMOS. The transients show how slow.
op
let p_a0 = v(p)
let x_a0 = v(x)
let i_vddh_a0_ua = -i(vddhc) * 1e6
let i_vdd_a0_ua = -i(vddc) * 1e6
echo "p_a0 = $&p_a0"
echo "x_a0 = $&x_a0"
echo "i_vddh_a0_ua = $&i_vddh_a0_ua"
echo "i_vdd_a0_ua = $&i_vdd_a0_ua"
alter va dc = vdd
op
let p_a1 = v(p)
let x_a1 = v(x)
let i_vddh_a1_ua = -i(vddhc) * 1e6
let i_vdd_a1_ua = -i(vddc) * 1e6
echo "p_a1 = $&p_a1"
echo "x_a1 = $&x_a1"
echo "i_vddh_a1_ua = $&i_vddh_a1_ua"
echo "i_vdd_a1_ua = $&i_vdd_a1_ua"
alter va dc = 0

* transient, step capped at 10 ps
tran 10p 41n 0 10p
meas tran p_end_a1 find v(p) at = 20.9n
meas tran x_end_a1 find v(x) at = 20.9n
meas tran i_vddh_end_a1 find i(vddhc) at = 20.9n
meas tran x_end_a0 find v(x) at = 40.9n
meas tran x_max max v(x) from = 1n to = 41n
meas tran x_min min v(x) from = 1n to = 41n
let x_reaches_90 = x_max >= 0.9 * vddh
let x_reaches_10 = x_min <= 0.1 * vddh
let x_swings = x_reaches_90 & x_reaches_10
let i_vddh_end_a1_ua = -i_vddh_end_a1 * 1e6
echo "p_end_a1 = $&p_end_a1"
echo "x_end_a1 = $&x_end_a1"
echo "i_vddh_end_a1_ua = $&i_vddh_end_a1_ua"
echo "x_end_a0 = $&x_end_a0"
echo "x_max = $&x_max"
echo "x_min = $&x_min"
echo "x_reaches_90 = $&x_reaches_90"
echo "x_reaches_10 = $&x_reaches_10"
echo "x_swings = $&x_swings"

* A held high for 1 ms
* The step is coarse on purpose, since only the creep of P matters here.
alter @va[pulse] = [ 0 $&vdd 1n 20p 20p 1 2 ]
tran 100p 1m 0 1u
meas tran t_p_700mv when v(p) = 0.7 rise = 1
meas tran t_x_fall when v(x) = {vddh / 2} fall = 1
meas tran i_vddh_100us avg i(vddhc) from = 90u to = 100u
let p_700mv_us = (t_p_700mv - 1.01e-9) * 1e6
let x_fall_us = (t_x_fall - 1.01e-9) * 1e6
let i_vddh_100us_ua = -i_vddh_100us * 1e6
echo "p_700mv_us = $&p_700mv_us"
echo "x_fall_us = $&x_fall_us"
echo "i_vddh_100us_ua = $&i_vddh_100us_ua"
.endc

.end
