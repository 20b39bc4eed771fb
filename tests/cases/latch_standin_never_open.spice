* A stand-in for imshift_lclatch with a planted setup boundary, for the tests of the constraint
* search: D and G are delayed by matched lossless lines (0.1n and 0.1n), an ideal switch samples the
* delayed D onto a hold capacitor while the delayed G is above its threshold (5 V), and Q is that
* node times 2.75. The latch captures a rising D edge exactly when the switch opens after the
* delayed D has reached 90 % of its swing.
.subckt imshift_lclatch D G Q VDD VDDH VSS
TD D VSS dd VSS z0=50 td=0.1n
RD dd VSS 50
TG G VSS gg VSS z0=50 td=0.1n
RG gg VSS 50
S1 dd s gg VSS standin_switch
CS s VSS 10f
EQ Q VSS s VSS 2.75
.model standin_switch sw vt=5 vh=0 ron=10 roff=1e13
.ends
