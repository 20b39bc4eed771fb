* imshift_std: standard cross-coupled level-up shifter, 1.2 V to 3.3 V, X = A

.subckt imshift_std A X VDD VDDH VSS

* input inverter on VDD
XIN ab A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XIP ab A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2

* hv pull-downs and cross-coupled hv PMOS pair on VDDH
XMN1 xb A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMN2 X ab VSS VSS sg13_hv_nmos w=16.0u l=0.45u ng=8
XMP1 xb X VDDH VDDH sg13_hv_pmos w=0.3u l=2.0u ng=1
XMP2 X xb VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1

.ends
