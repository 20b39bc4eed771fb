* imshift_dvf4: DVF4 level-up shifter, 1.2 V to 3.3 V, with its own lv input stage

.subckt imshift_dvf4 A X VDD VDDH VSS

* input stage on VDD
XI1N ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XI1P ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XI2N in ab VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XI2P in ab VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4

* DVF4 core on VDDH
XM1 n in VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XM2 X VDD in VSS sg13_hv_nmos w=12.0u l=0.45u ng=6
XM3 X n VDDH VDDH sg13_hv_pmos w=0.4u l=0.6u ng=1
XM4 n X VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1

.ends
