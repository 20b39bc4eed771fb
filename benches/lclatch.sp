* imshift_lclatch bench: static and reverse current, lowest input supply, G-to-Q and D-to-Q delays
.csparam vdd_c = {vdd}
.csparam vddh_c = {vddh}

* held levels of the operating points, 0 or 1 of each pin's swing
.param d_level = 0
.param g_level = 1
.param q_level = 0

* the cell on its own VDD and VDDH sources, the paper's load on a source of its own
Vl l 0 {vdd}
Vh h 0 {vddh}
Vd d 0 dc {d_level*vdd} pwl(0 0 10n 0 10.02n {vdd} 25n {vdd} 25.02n 0 35n 0 35.02n {vdd} 40n {vdd} 40.02n 0)
Vg g 0 dc {g_level*vdd} pwl(0 {vdd} 5n {vdd} 5.02n 0 15n 0 15.02n {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd})
XDUT d g q l h 0 imshift_lclatch
Vload load 0 {vddh}
XL1N y1 q 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL1P y1 q load load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL2N y2 q 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL2P y2 q load load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL3N y3 q 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL3P y3 q load load sg13_hv_pmos w=1.80u l=0.45u ng=1
XL4N y4 q 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1
XL4P y4 q load load sg13_hv_pmos w=1.80u l=0.45u ng=1

* With G low the latch is bistable, so each operating point starts Q from q_level and the storage
* node s from its inverse (Q alone landed in the other state at tt on the extracted netlist), and
* is kept only if Q settles within 10 % of VDDH of that level. We tried holding each state in a
* transient first: on the schematic at tt the supply current was still falling after 200 ns, 5 %
* over the operating point. The levels take effect at reset, which reloads the deck, so the sources' transient
* waveforms are altered only after the last reset.
* The two converters' outputs and keepers start from their inputs' levels too. At ff and 125 C with D
* high, the direct solution from Q and s alone did not converge, and the gmin stepping that followed
* lost the start and landed Q high, where a 100 ns transient held Q low.
.nodeset v(q)={q_level*vddh} v(xdut.s)={(1-q_level)*vddh}
+ v(xdut.dh)={d_level*vddh} v(xdut.dn)={(1-d_level)*vddh} v(xdut.db)={(1-d_level)*vddh}
+ v(xdut.gh)={g_level*vddh} v(xdut.gn)={(1-g_level)*vddh} v(xdut.gb)={(1-g_level)*vddh}
+ v(xdut.gt)={g_level*vddh}

.option trtol=1 chgtol=1e-16
.control
set num_threads=1

* static and reverse current in the six (D, G, Q) states
* Every held input's source counts in the static current. Sources deliver negative current, and
* current into the 1.2 V network is the VDD pin's, with the D and G pins' while they are high. Each
* op makes a new plot, so each state's figures are kept in variables.
alterparam d_level = 0
alterparam g_level = 1
alterparam q_level = 0
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = (i(vl) + i(vg)) * 1e9
if abs(v(q)) lt 0.1 * vddh_c
  set static_d0g1 = "$&state_static"
  set reverse_d0g1 = "$&state_reverse"
end

alterparam d_level = 1
alterparam q_level = 1
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = (i(vl) + i(vd) + i(vg)) * 1e9
if abs(v(q) - vddh_c) lt 0.1 * vddh_c
  set static_d1g1 = "$&state_static"
  set reverse_d1g1 = "$&state_reverse"
end

alterparam d_level = 0
alterparam g_level = 0
alterparam q_level = 0
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = i(vl) * 1e9
if abs(v(q)) lt 0.1 * vddh_c
  set static_d0g0q0 = "$&state_static"
  set reverse_d0g0q0 = "$&state_reverse"
end

alterparam d_level = 1
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = (i(vl) + i(vd)) * 1e9
if abs(v(q)) lt 0.1 * vddh_c
  set static_d1g0q0 = "$&state_static"
  set reverse_d1g0q0 = "$&state_reverse"
end

alterparam q_level = 1
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = (i(vl) + i(vd)) * 1e9
if abs(v(q) - vddh_c) lt 0.1 * vddh_c
  set static_d1g0q1 = "$&state_static"
  set reverse_d1g0q1 = "$&state_reverse"
end

alterparam d_level = 0
reset
op
let state_static = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
let state_reverse = i(vl) * 1e9
if abs(v(q) - vddh_c) lt 0.1 * vddh_c
  set static_d0g0q1 = "$&state_static"
  set reverse_d0g0q1 = "$&state_reverse"
end

* pick: the worst state of each figure, reverse current clipped at zero; every state enters the
* last sum, so a state whose figure is missing or garbled leaves no figure printed
let pick_static = $static_d0g1
if $static_d1g1 gt pick_static
  let pick_static = $static_d1g1
end
if $static_d0g0q0 gt pick_static
  let pick_static = $static_d0g0q0
end
if $static_d1g0q0 gt pick_static
  let pick_static = $static_d1g0q0
end
if $static_d1g0q1 gt pick_static
  let pick_static = $static_d1g0q1
end
if $static_d0g0q1 gt pick_static
  let pick_static = $static_d0g0q1
end
let pick_reverse = $reverse_d0g1
if $reverse_d1g1 gt pick_reverse
  let pick_reverse = $reverse_d1g1
end
if $reverse_d0g0q0 gt pick_reverse
  let pick_reverse = $reverse_d0g0q0
end
if $reverse_d1g0q0 gt pick_reverse
  let pick_reverse = $reverse_d1g0q0
end
if $reverse_d1g0q1 gt pick_reverse
  let pick_reverse = $reverse_d1g0q1
end
if $reverse_d0g0q1 gt pick_reverse
  let pick_reverse = $reverse_d0g0q1
end
let static_max_na = pick_static + 0 * ($static_d0g1 + $static_d1g1 + $static_d0g0q0 + $static_d1g0q0 + $static_d1g0q1 + $static_d0g0q1)
let reverse_signed_na = pick_reverse + 0 * ($reverse_d0g1 + $reverse_d1g1 + $reverse_d0g0q0 + $reverse_d1g0q0 + $reverse_d1g0q1 + $reverse_d0g0q1)
let reverse_na = reverse_signed_na
if reverse_signed_na lt 0
  let reverse_na = 0
end
* pick: end
echo "static_max_na = $&static_max_na"
echo "reverse_na = $&reverse_na"
echo "reverse_signed_na = $&reverse_signed_na"

* delays, 20 ps edges at the corner's vdd
* The transient starts from G high and D low, so Q starts low. G falls at 5 ns and D rises behind it
* at 10 ns; G rises at 15 ns and Q with it. G falls at 20 ns and D behind it at 25 ns; G rises at
* 30 ns and Q falls. With G high, D rises at 35 ns and falls at 40 ns. A crossing counts only before
* the next edge, so a Q that moves while G is low leaves its delay unprinted.
alterparam d_level = 0
alterparam g_level = 1
alterparam q_level = 0
reset
tran 1p 45n 0 200p
meas tran t_g_r when v(g)={vdd_c/2} rise=1 from=15n to=20n
meas tran t_gq_r when v(q)={vddh_c/2} rise=1 from=15n to=20n
meas tran t_g_f when v(g)={vdd_c/2} rise=1 from=30n to=35n
meas tran t_gq_f when v(q)={vddh_c/2} fall=1 from=30n to=35n
meas tran t_d_r when v(d)={vdd_c/2} rise=1 from=35n to=40n
meas tran t_dq_r when v(q)={vddh_c/2} rise=1 from=35n to=40n
meas tran t_d_f when v(d)={vdd_c/2} fall=1 from=40n to=45n
meas tran t_dq_f when v(q)={vddh_c/2} fall=1 from=40n to=45n
let gq_rise_ps = (t_gq_r - t_g_r) * 1e12
let gq_fall_ps = (t_gq_f - t_g_f) * 1e12
let dq_rise_ps = (t_dq_r - t_d_r) * 1e12
let dq_fall_ps = (t_dq_f - t_d_f) * 1e12
echo "gq_rise_ps = $&gq_rise_ps"
echo "gq_fall_ps = $&gq_fall_ps"
echo "dq_rise_ps = $&dq_rise_ps"
echo "dq_fall_ps = $&dq_fall_ps"

* lowest input supply: the lowest vdd, on a 10 mV grid down from the corner's, at which Q follows D
* with G high and holds with G low. VDD, D and G all move with the searched vdd. Each step:
*   1 ns   D rises with G high; Q must reach 90 % of VDDH by 21 ns
*   21 ns  G falls; D falls at 26 ns and rises at 41 ns, and Q must stay over 90 % of VDDH
*   46 ns  G rises, D falls at 47 ns; Q must reach 10 % of VDDH by 67 ns
*   67 ns  G falls; D rises at 72 ns and falls at 87 ns, and Q must stay under 10 % of VDDH
* D moves 5 ns after G falls so that the G stage has switched first, as a hold time.
* Steps of 100 mV find the first failure, then 10 mV steps down from the last pass find the lowest
* pass. Each tran makes a new plot, so the search keeps its state in variables.
set vl = "$&vdd_c"
set stride = 0.1
set lowest = 0
set steps = 0
set searching = 1
while $searching gt 0
  alter vl dc = $vl
  alter @vd[pwl] = [ 0 0 1n 0 1.02n $vl 26n $vl 26.02n 0 41n 0 41.02n $vl 47n $vl 47.02n 0 72n 0 72.02n $vl 87n $vl 87.02n 0 ]
  alter @vg[pwl] = [ 0 $vl 21n $vl 21.02n 0 46n 0 46.02n $vl 67n $vl 67.02n 0 ]
  tran 1p 92n 0 200p
  let q_high = 0
  let q_low = 0
  meas tran q_high when v(q)={0.9*vddh_c} rise=1 from=1n to=21n
  meas tran q_low when v(q)={0.1*vddh_c} fall=1 from=47n to=67n
  meas tran q_held_high min v(q) from=21n to=46n
  meas tran q_held_low max v(q) from=67n to=92n
  let count = $steps + 1
  set steps = "$&count"
  let passed = (q_high gt 0) and (q_low gt 0) and (q_held_high gt 0.9 * vddh_c) and (q_held_low lt 0.1 * vddh_c)
  if passed gt 0
    set lowest = $vl
    let next = $vl - $stride
    set vl = "$&next"
  else
    if $stride gt 0.01
      let next = $lowest - 0.01
      set vl = "$&next"
      set stride = 0.01
    else
      set searching = 0
    end
  end
  if $steps ge 40
    set searching = 0
    set lowest = 0
  end
  if $vl le 0
    set searching = 0
    set lowest = 0
  end
end
let vddl_min_mv = $lowest * 1000
if vddl_min_mv gt 0
  echo "vddl_min_mv = $&vddl_min_mv"
end
.endc
.end
