* imshift_std, extracted by Magic
.subckt imshift_std A X VDD VDDH VSS
X0 ab A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 VDD A ab VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 VSS A xb VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 X ab VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X4 xb X VDDH VDDH sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.4u pre_layout=0
X5 X xb VDDH VDDH sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.45u pre_layout=0
.ends imshift_std
