* pair, extracted by Magic
.subckt pair VDD VSS in out tail bias
X0 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 VDD out VSS rppd l=7.92u w=1u
X2 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X3 tail in out VSS sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=5u l=0.13u pre_layout=0
X4 out in tail VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.26u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=47.198p ps=0.38148m w=5u l=0.13u pre_layout=0
X6 out out out VSS sg13_lv_nmos ad=1.7p pd=10.68u as=7.2552p ps=63.22u w=5u l=0.13u pre_layout=0
X7 out bias VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.5u
X8 VDD bias out VDD sg13_lv_pmos ad=0.6p pd=3.2u as=0.2p ps=1.2u w=2u l=0.5u pre_layout=1
X9 tail bias VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=10u m=2 pre_layout=0
X10 tail bias VSS VSS sg13_lv_nmos ad=0.8p pd=4.2u as=0 ps=0 w=1u l=10u pre_layout=0
X11 in tail cap_cmim l=12u w=12u
Cw0 out VSS 1.2e-15
Cw1 in tail 3.4e-17
Rfloat0 net_1 0 1e15
.ends pair
