* trim_array: 5-bit binary capacitors beside CiB, switched on its summing-side plate
.subckt trim_array TOP BOT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA
* units of 1.145 um, the smallest square that rule MIM.f allows (1.3 um2)

* bit 0: 1 unit of 2.15 fF
XS0 TOP TRIM0 N0 VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC0_0 N0 BOT cap_cmim w=1.145u l=1.145u

* bit 1: 2 units of 2.15 fF
XS1 TOP TRIM1 N1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_0 N1 BOT cap_cmim w=1.145u l=1.145u
XC1_1 N1 BOT cap_cmim w=1.145u l=1.145u

* bit 2: 4 units of 2.15 fF
XS2 TOP TRIM2 N2 VSSA sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XC2_0 N2 BOT cap_cmim w=1.145u l=1.145u
XC2_1 N2 BOT cap_cmim w=1.145u l=1.145u
XC2_2 N2 BOT cap_cmim w=1.145u l=1.145u
XC2_3 N2 BOT cap_cmim w=1.145u l=1.145u

* bit 3: 8 units of 2.15 fF
XS3 TOP TRIM3 N3 VSSA sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XC3_0 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_1 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_2 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_3 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_4 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_5 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_6 N3 BOT cap_cmim w=1.145u l=1.145u
XC3_7 N3 BOT cap_cmim w=1.145u l=1.145u

* bit 4: 16 units of 2.15 fF
XS4 TOP TRIM4 N4 VSSA sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u
XC4_0 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_1 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_2 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_3 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_4 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_5 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_6 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_7 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_8 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_9 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_10 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_11 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_12 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_13 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_14 N4 BOT cap_cmim w=1.145u l=1.145u
XC4_15 N4 BOT cap_cmim w=1.145u l=1.145u

.ends trim_array
