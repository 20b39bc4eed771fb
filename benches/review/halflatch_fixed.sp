imshift_halflatch with the lv input inverter, schematic bench at tt
* X follows A rail to rail, with P at !A and the hv NMOS driven straight from the lv inverter

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt

.param vdd = 1.20
.param vddh = 3.30
.temp 25
.csparam vdd = {vdd}
.csparam vddh = {vddh}

* supplies and input, A low from 1 ns to 21 ns
VDDC vdd_cell 0 dc {vdd}
VDDHC vddh_cell 0 dc {vddh}
VA a 0 dc {vdd} pulse({vdd} 0 1n 20p 20p 19.98n 40n)

* lv inverter 0.74/0.13 and 1.12/0.13
XLVN abar a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
XLVP abar a vdd_cell vdd_cell sg13_lv_pmos w=1.12u l=0.13u ng=1

* pass 2/0.45, inverter 2/0.45 and 1/0.45, half-latch 0.3/1.0
XPASS abar vdd_cell p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XINVN x abar 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XINVP x p vddh_cell vddh_cell sg13_hv_pmos w=1u l=0.45u ng=1
XHALF p x vddh_cell vddh_cell sg13_hv_pmos w=0.3u l=1u ng=1

* output load
CLOAD x 0 10f

.control
set num_threads=1

* operating points
* With A low the only operating point has X low, but at a weak corner P gets
* there only by slow subthreshold creep through the pass NMOS. The transients show how slow.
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

* transient, step capped at 10 ps
* a delay whose crossing never happens prints without a value
tran 10p 41n 0 10p
meas tran p_end_a0 find v(p) at = 20.9n
meas tran x_end_a0 find v(x) at = 20.9n
meas tran i_vddh_end_a0 find i(vddhc) at = 20.9n
meas tran x_end_a1 find v(x) at = 40.9n
meas tran x_max max v(x) from = 1n to = 41n
meas tran x_min min v(x) from = 1n to = 41n
meas tran t_x_low when v(x) = {0.1 * vddh} fall = 1 from = 1n to = 21n
meas tran t_x_high when v(x) = {0.9 * vddh} rise = 1 from = 21n to = 41n
let x_reaches_90 = x_max >= 0.9 * vddh
let x_reaches_10 = x_min <= 0.1 * vddh
let x_swings = x_reaches_90 & x_reaches_10
let x_low_ps = (t_x_low - 1.01e-9) * 1e12
* the rise counts only after a full fall
if x_reaches_10
  let x_high_ps = (t_x_high - 21.01e-9) * 1e12
end
let i_vddh_end_a0_ua = -i_vddh_end_a0 * 1e6
echo "p_end_a0 = $&p_end_a0"
echo "x_end_a0 = $&x_end_a0"
echo "i_vddh_end_a0_ua = $&i_vddh_end_a0_ua"
echo "x_end_a1 = $&x_end_a1"
echo "x_max = $&x_max"
echo "x_min = $&x_min"
echo "x_reaches_90 = $&x_reaches_90"
echo "x_reaches_10 = $&x_reaches_10"
echo "x_swings = $&x_swings"
echo "x_low_ps = $&x_low_ps"
echo "x_high_ps = $&x_high_ps"

* A held low for 2 us
alter @va[pulse] = [ $&vdd 0 1n 20p 20p 1 2 ]
tran 100p 2u 0 100p
meas tran t_x_fall when v(x) = {vddh / 2} fall = 1
meas tran i_vddh_2us avg i(vddhc) from = 1.9u to = 2u
let x_fall_ns = (t_x_fall - 1.01e-9) * 1e9
let i_vddh_2us_ua = -i_vddh_2us * 1e6
echo "x_fall_ns = $&x_fall_ns"
echo "i_vddh_2us_ua = $&i_vddh_2us_ua"
.endc

.end
