* three fingers of one NMOS, drain and source swapped on the middle one, a PMOS beside it,
* a finger of another length on the same nets, and a continuation line
.subckt cell D G S B VDD
X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 VDD G D VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X4 D G S B sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 D S cap_cmim l=5u w=5u
Cw0 D G 8.1e-17
.ends cell
