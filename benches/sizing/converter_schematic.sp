converter schematic bench: output swing, delay and static current at one input supply
* vddl_sweep.py sets the converter in the .include line and on XDUT

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../../schematics/imshift_dvf4.spice

.param vdd = 1.20
.param vddh = 3.30
.temp 25

* A rises at t_rise and falls at t_fall, and each output edge must land within t_window
.param t_rise = 2n
.param t_fall = 25n
.param t_edge = 20p
.param t_window = 20n
.csparam vdd = {vdd}
.csparam vddh = {vddh}
.csparam t_rise = {t_rise}
.csparam t_fall = {t_fall}
.csparam t_window = {t_window}

* cell on its own supplies
VDDC vdd_cell 0 dc {vdd}
VDDHC vddh_cell 0 dc {vddh}
VA a 0 dc 0 pulse(0 {vdd} {t_rise} {t_edge} {t_edge} {t_fall - t_rise - t_edge} 1)
XDUT a x vdd_cell vddh_cell 0 imshift_dvf4

* load of four unit hv inverters
VLOAD vddh_load 0 dc {vddh}
XL1N y1 x 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL1P y1 x vddh_load vddh_load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL2N y2 x 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL2P y2 x vddh_load vddh_load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL3N y3 x 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL3P y3 x vddh_load vddh_load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL4N y4 x 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL4P y4 x vddh_load vddh_load sg13_hv_pmos w=1.80u l=0.45u ng=1

.control
set num_threads=1
option klu

* static current, A held low then high
* a figure whose measure failed prints without a value
op
let static_a0_pa = -(i(vddc) + i(vddhc) + i(va)) * 1e12
let x_a0 = v(x)
echo "result static_a0_pa $&static_a0_pa"
echo "result x_a0 $&x_a0"
alter va dc = vdd
op
let static_a1_pa = -(i(vddc) + i(vddhc) + i(va)) * 1e12
let x_a1 = v(x)
echo "result static_a1_pa $&static_a1_pa"
echo "result x_a1 $&x_a1"
alter va dc = 0

* transient, step capped at 10 ps
let t_stop = t_fall + t_window + 1n
tran 10p $&t_stop 0 10p
meas tran t_end find v(x) at = {t_fall + t_window}
meas tran t_a_rise when v(a) = {vdd / 2} rise = 1
meas tran t_a_fall when v(a) = {vdd / 2} fall = 1
meas tran t_x_rise when v(x) = {vddh / 2} rise = 1
meas tran t_x_fall when v(x) = {vddh / 2} fall = 1
meas tran t_x_high when v(x) = {0.9 * vddh} rise = 1 from = {t_rise} to = {t_rise + t_window}
meas tran t_x_low when v(x) = {0.1 * vddh} fall = 1 from = {t_fall} to = {t_fall + t_window}
let rise_ps = (t_x_rise - t_a_rise) * 1e12
let fall_ps = (t_x_fall - t_a_fall) * 1e12
let high_ns = (t_x_high - t_a_rise) * 1e9
let low_ns = (t_x_low - t_a_fall) * 1e9
echo "result t_end $&t_end"
echo "result rise_ps $&rise_ps"
echo "result fall_ps $&fall_ps"
echo "result high_ns $&high_ns"
echo "result low_ns $&low_ns"
echo "result done 1"
.endc

.end
