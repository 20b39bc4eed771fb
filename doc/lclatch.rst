imshift_lclatch
===============

imshift_lclatch is a level-converting latch: Q follows D while G is high and
holds while G is low. D and G are in the 1.2 V domain and Q is in the 3.3 V
domain. It is the DVF4 and latch combination of the four-transistor level
converter paper (section 4.2, the DVF4 and flip-flop combination experiment),
built from our own cells: D and G each pass through imshift_dvf4's lv input
stage and DVF4 core, and the two 3.3 V copies (dh and gh) drive a static latch
on VDDH built from hv devices only.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Devices
     - Model
     - Nets (d g s)
     - Job
   * - DI1N ... DM4
     - as in imshift_dvf4
     - D in, dh out
     - D's lv input stage and DVF4 core
   * - GI1N ... GM4
     - as in imshift_dvf4
     - G in, gh out
     - G's lv input stage and DVF4 core
   * - MDN, MDP
     - sg13_hv_nmos, sg13_hv_pmos
     - db dh VSS, db dh VDDH
     - data inverter, db is D inverted
   * - MBN, MBP
     - sg13_hv_nmos, sg13_hv_pmos
     - gb gh VSS, gb gh VDDH
     - enable inverter, gb is G inverted
   * - MCN, MCP
     - sg13_hv_nmos, sg13_hv_pmos
     - gt gb VSS, gt gb VDDH
     - enable buffer, gt follows G
   * - MTN, MTP
     - sg13_hv_nmos, sg13_hv_pmos
     - s gt db, s gb db
     - transmission gate into the storage node s, open while G is high
   * - MQN, MQP
     - sg13_hv_nmos, sg13_hv_pmos
     - Q s VSS, Q s VDDH
     - output inverter, Q is s inverted
   * - MFP1, MFP2, MFN2, MFN1
     - sg13_hv_pmos, sg13_hv_nmos
     - fp Q VDDH, s gt fp, s gb fn, fn Q VSS
     - clocked feedback inverter from Q to s, on while G is low

The converters' devices are read from ``src/imshift/cells/dvf4.toml`` at the
sizes that the sizing loop chose, through the base of
``src/imshift/cells/lclatch.toml``, which holds only the latch's devices.
The schematic ``schematics/imshift_lclatch.spice`` and the layout are written
from the two tables, so the latch follows every sizing of DVF4.

Why this latch
--------------

The paper pairs DVF4 with the Itanium 2 latch of its reference 22. We use the
usual static latch of a standard-cell library instead: a transmission gate
into a storage node, an output inverter and a clocked feedback inverter. It
needs both phases of G, and gb and gt come from two inverters on gh, so the
DVF4 output node of G (a keeper node, which the converter drives weakly on its
rise) carries the gates of a single small inverter. For the same reason the
DVF4 output of D drives only the data inverter. Every device of the latch sits
on VDDH, so no thin gate oxide sees 3.3 V, and the feedback is cut while G is
high, so writing the latch never fights a keeper.

The output inverter drives the paper's load of four unit hv inverters, as the
converters' outputs do. Its NMOS fills one finger of the hv NMOS row (2 um)
and its PMOS is twice as wide on four fingers of the hv PMOS row. The other
inverters and the transmission gate are 1 um NMOS and 2 um PMOS (1 um for
the gate's PMOS), and the feedback devices are 0.5 um, since they only hold
the node. The first sizing came from schematic runs at tt and ss with the
paper's load: G to Q of 0.53 ns at tt and 0.9 ns at ss, and the latch still
followed D at 0.90 V of input supply at ss with 3 ns pulses. These sizes are
not swept by the sizing loop.

Liberty does not mark the cell as a level shifter. It is a sequential cell
with its own latch group, and a tool that inserts level shifters must not pick
it as one.
Layout
------

The slice holds two copies of imshift_dvf4's converter, drawn by its own
generator without the frame and the X pin: the D converter near the left edge
(Activ from x = 0.83 to 23.23) and the G converter beside it (24.28 to 46.68).
The latch takes seven columns on the hv rows from x = 44.79 to 63.58, with the
output inverter MQ over the Q pin at the pad edge, and only VSS risers on
Metal2 pass the G converter's input stage above its first column. dh and gh
leave their converters' spines on Metal2 lanes between the track and the hv
NMOS row, db runs on a lane over the hv PMOS row, and gb, gt and s cross the Q
spine on lanes above its via. D and G are Metal2 pins at the core edge, placed
as A of imshift_dvf4.
