* imshift_iso: isolation clamp on VDDH, X = A & EN, with A and EN in the 3.3 V domain

.subckt imshift_iso A EN X VDD VDDH VSS

* hv NAND2 on VDDH: nx is low only when A and EN are both high
XMPA nx A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMPE nx EN VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNE nx EN mid VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMNA mid A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1

* hv inverter on VDDH: X = !nx
XMNI X nx VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMPI X nx VDDH VDDH sg13_hv_pmos w=4.0u l=0.45u ng=4

.ends
