* stage2_network: second integrator's capacitors and switches around its OTA
.subckt stage2_network V1P V1N VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
+ P1 P1B P1E P2 P2B P2E D D_N DB DB_N AS ASB AX AXB BS BSB BX BXB VDDA VSSA

* Cs2 0.4 pF samples stage 1, Cd2 0.2 pF takes the DAC; shared top plates
XCSP TP BSP cap_cmim w=16.28u l=16.28u
XCSN TN BSN cap_cmim w=16.28u l=16.28u
XCDP TP BDP cap_cmim w=11.5u l=11.5u
XCDN TN BDN cap_cmim w=11.5u l=11.5u

* Cs2 bottom plates: stage 1 in P1, VCM in P2
XS1P V1P BSP P1 P1B VDDA VSSA bootstrap_switch
XS1N V1N BSN P1 P1B VDDA VSSA bootstrap_switch
XS2P VCM BSP P2 P2B VDDA VSSA bootstrap_switch
XS2N VCM BSN P2 P2B VDDA VSSA bootstrap_switch

* Cd2 bottom plates: VCM in P1, references in P2
XD1P VCM BDP P1 P1B VDDA VSSA bootstrap_switch
XD1N VCM BDN P1 P1B VDDA VSSA bootstrap_switch
XDAC BDP BDN VREFP VREFN D D_N DB DB_N VDDA VSSA reference_dac

* top plates: VCMI in P1, summing node in P2, opened early
XTCP TP P1E VCMI VSSA sg13_lv_nmos w=4u l=0.13u ng=2 as=0.51p ad=0.51p ps=6.4u pd=6.4u
XTCN TN P1E VCMI VSSA sg13_lv_nmos w=4u l=0.13u ng=2 as=0.51p ad=0.51p ps=6.4u pd=6.4u
XTSP TP P2E SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XTSN TN P2E SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u

* integrating capacitors, 0.8 pF
XCAP SAP OAP cap_cmim w=23.05u l=23.05u
XCAN SAN OAN cap_cmim w=23.05u l=23.05u
XCBP SBP OBP cap_cmim w=23.05u l=23.05u
XCBN SBN OBN cap_cmim w=23.05u l=23.05u

* capacitor A: straight
XSAP1 SAP AS SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XSAN1 SAN AS SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XOAP1 OUTP OAP AS ASB VDDA VSSA bootstrap_switch
XOAN1 OUTN OAN AS ASB VDDA VSSA bootstrap_switch

* capacitor A: crossed
XSAP2 SAP AX SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XSAN2 SAN AX SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XOAP2 OUTN OAP AX AXB VDDA VSSA bootstrap_switch
XOAN2 OUTP OAN AX AXB VDDA VSSA bootstrap_switch

* capacitor B: straight
XSBP1 SBP BS SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XSBN1 SBN BS SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XOBP1 OUTP OBP BS BSB VDDA VSSA bootstrap_switch
XOBN1 OUTN OBN BS BSB VDDA VSSA bootstrap_switch

* capacitor B: crossed
XSBP2 SBP BX SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XSBN2 SBN BX SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=3 as=0.77p ad=0.77p ps=9.4u pd=9.4u
XOBP2 OUTN OBP BX BXB VDDA VSSA bootstrap_switch
XOBN2 OUTP OBN BX BXB VDDA VSSA bootstrap_switch

* wire loads, estimated
CWSP SUMP VSSA 10f
CWSN SUMN VSSA 10f
CWOP OUTP VSSA 30f
CWON OUTN VSSA 30f
CWAP OAP VSSA 30f
CWAN OAN VSSA 30f
CWBP OBP VSSA 30f
CWBN OBN VSSA 30f
CWTP TP VSSA 5f
CWTN TN VSSA 5f
* the reference DAC's plates, held here so that the drawn DAC in stage 1 has no ideal elements
CWDP BDP VSSA 5f
CWDN BDN VSSA 5f
.ends stage2_network
