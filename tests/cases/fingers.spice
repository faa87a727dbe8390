* three fingers of one device, drawn both ways round, a lone device and a capacitor
.subckt pair VDD VSS a b g
X0 a g VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 VSS g a VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 a g VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 b g VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X4 b g VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
C0 a b 1.5f
.ends
