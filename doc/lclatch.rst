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
