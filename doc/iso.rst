imshift_iso
===========

imshift_iso is the isolation clamp: X = A & EN, with A and EN both in the
3.3 V domain (finding R3). It follows a converter and clamps that converter's
output; clamping a core-level input is imshift_dvf4en's job. EN low holds X
low whatever A does, also with VDD off, because no device of the cell sits on
VDD. The VDD rail only passes through, so slices abut.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - XMPA, XMPE
     - sg13_hv_pmos
     - 1.00 / 0.45 each
     - nx A VDDH, nx EN VDDH
     - NAND2 pull-ups, in parallel
   * - XMNE, XMNA
     - sg13_hv_nmos
     - 2.00 / 0.45 each
     - nx EN mid, mid A VSS
     - NAND2 pull-downs, in series
   * - XMPI
     - sg13_hv_pmos
     - 4.00 / 0.45 x 4
     - X nx VDDH
     - output inverter
   * - XMNI
     - sg13_hv_nmos
     - 2.00 / 0.45
     - X nx VSS
     - output inverter

The schematic is ``schematics/imshift_iso.spice``. Every device is thick-oxide
(``test_iso_all_thick_oxide`` in ``tests/test_slices.py`` counts the 9
channels under ThickGateOx and none outside). The output inverter is sized
about like the output inverter of the kit's sg13g2_LevelUp (1.9 / 0.45 and
3.9 / 0.45), to drive the same load as the converters; the NAND2 stack is
twice the width of its pull-ups, as it drives only that inverter. These sizes
are a first choice; the bench of the clamp (static_max_na over the four input
states) is not built yet (``signoff/pending``).

Layout
------

Three columns, each an hv PMOS above an hv NMOS at the same x with their gate
heads joined on Metal1 across the local track: A, EN and the output inverter.
The NMOS gate straps lie below their Activ, so each head is one short step from
the track. The inputs leave their heads on Metal1, 0.40 um outwards, clear of
the VSS riser on the NMOS source, and rise on Metal2 to pins at the core edge.
XMNA and XMNE join at node mid on Metal1 above the EN head; the drains of XMPA
and XMPE join on Metal2 in the PMOS row. X is the Metal2 spine over padres at
the pad edge (``doc/template.rst``).
