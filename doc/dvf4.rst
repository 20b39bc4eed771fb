imshift_dvf4
============

imshift_dvf4 is the single-threshold DVF4 converter of *A Four-Transistor Level
Converter for Dual-Voltage Low-Power Design* (section 3.2), with its own lv
input stage so that A drives a gate and not the pass device.
X follows A, from the 1.2 V domain into the 3.3 V domain.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - I1N, I1P
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74 / 0.13, 1.12 / 0.13
     - ab A VSS, ab A VDD
     - first input inverter on VDD
   * - I2N, I2P
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.96 / 0.13 x 4, 4.48 / 0.13 x 4
     - in ab VSS, in ab VDD
     - second inverter, sized like sg13g2_inv_4
   * - M1
     - sg13_hv_nmos
     - 2.00 / 0.45
     - n in VSS
     - pulls node n low while in is high
   * - M2
     - sg13_hv_nmos
     - 12.00 / 0.45 x 6
     - X VDD in
     - pass device, gate on VDD, pulls X low
   * - M3
     - sg13_hv_pmos
     - 0.40 / 0.60
     - X n VDDH
     - pull-up of X
   * - M4
     - sg13_hv_pmos
     - 0.30 / 1.50
     - n X VDDH
     - keeper of node n

The schematic is ``schematics/imshift_dvf4.spice``.
Every device on the VDDH side is thick-oxide.
The lowest input supply, not delay, sets the sizes, because the fall of X is a
ratioed fight between M2, with only VDD on its gate, and M3 with the full VDDH
drive.
A wide M2 and a narrow, long M3 and M4 keep that fight winnable at low VDD.

First sizing
------------

The sizes come from ``benches/sizing/vddl_sweep.py``, which runs
``benches/sizing/converter_schematic.sp`` on the schematic (no layout parasitics)
with the load of four unit hv inverters.
It steps VDD down by 10 mV from the corner's value and reports the lowest VDD
at which X still crosses 10 % and 90 % of VDDH within 20 ns of each input edge.
Delays are from A at VDD/2 to X at VDDH/2 at the corner's own VDD.

Command: ``python3 benches/sizing/vddl_sweep.py tt ss ss_m40 --jobs 1`` (the
default ``--cell dvf4``)
(2 min 9 s on this machine).

======  ====  ====  ====  ===========  =======  =======  ============  ============
corner  vdd   vddh  temp  vddl_min_mv  rise_ps  fall_ps  static_a0_pa  static_a1_pa
======  ====  ====  ====  ===========  =======  =======  ============  ============
tt      1.20  3.30  25    760          864      212      282.5         200.4
ss      1.08  3.00  125   750          1387     387      1902.3        935.6
ss_m40  1.08  3.00  -40   840          1050     334      7.3           12.1
======  ====  ====  ====  ===========  =======  =======  ============  ============

The same command with ``--size M2=8.0/0.45/4`` at tt and ss gives 780 mV and
770 mV, and with ``--size M2=4.0/0.45/2`` at tt 860 mV, so the wider M2 was
kept.
Near the lowest supply the edges are slow: at tt and 760 mV X needs 11.4 ns to
reach 90 % of VDDH.
The figure says the cell still switches, not that it switches at speed.
ss at -40 C, 10 mV inside the 850 mV that the sizing loop will demand, is the
tightest condition, and it is a study condition only until the temperature
corners come.
These are schematic figures. The spec rows judge the extracted layout on
``benches/dvf4.sp``, where ``signoff run signoff/imshift.toml`` measures 760 mV
at tt and 750 mV at ss (``doc/study.rst``).
