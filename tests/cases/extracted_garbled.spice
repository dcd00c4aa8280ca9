* a MOS card whose width is no number
.subckt cell D G S B
X0 D G S B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=one l=0.13u
.ends cell
