* stage1_network: first integrator's capacitors and switches around its OTA
.subckt stage1_network INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN
+ P1 P1B P1E P2 P2B P2E D D_N DB DB_N AS ASB AX AXB BS BSB BX BXB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA

* sampling capacitors Cs1, 1.25 pF, shared by input and DAC: four 312.5 fF units each, P N N P
XCSP0 TSP BSP cap_cmim w=14.38u l=14.38u
XCSP1 TSP BSP cap_cmim w=14.38u l=14.38u
XCSP2 TSP BSP cap_cmim w=14.38u l=14.38u
XCSP3 TSP BSP cap_cmim w=14.38u l=14.38u
XCSN0 TSN BSN cap_cmim w=14.38u l=14.38u
XCSN1 TSN BSN cap_cmim w=14.38u l=14.38u
XCSN2 TSN BSN cap_cmim w=14.38u l=14.38u
XCSN3 TSN BSN cap_cmim w=14.38u l=14.38u

* input sampling, bootstrapped
XINP INP BSP P1 P1B VDDA VSSA bootstrap_switch
XINN INN BSN P1 P1B VDDA VSSA bootstrap_switch

* references in P2
XDAC BSP BSN VREFP VREFN D D_N DB DB_N VDDA VSSA reference_dac

* top plates: VCMI in P1, summing node in P2, opened early
XTCP TSP P1E VCMI VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.02p ad=1.02p ps=12.7u pd=12.7u
XTCN TSN P1E VCMI VSSA sg13_lv_nmos w=8u l=0.13u ng=4 as=1.02p ad=1.02p ps=12.7u pd=12.7u
XTSP TSP P2E SUMP VSSA sg13_lv_nmos w=12u l=0.13u ng=6 as=1.53p ad=1.53p ps=18.0u pd=18.0u
XTSN TSN P2E SUMN VSSA sg13_lv_nmos w=12u l=0.13u ng=6 as=1.53p ad=1.53p ps=18.0u pd=18.0u

* integrating capacitors, 5 pF of sixteen 312.5 fF units each; top plate on the summing side
XCAP0 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP1 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP2 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP3 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP4 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP5 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP6 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP7 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP8 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP9 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP10 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP11 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP12 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP13 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP14 SAP OAP cap_cmim w=14.38u l=14.38u
XCAP15 SAP OAP cap_cmim w=14.38u l=14.38u
XCAN0 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN1 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN2 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN3 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN4 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN5 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN6 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN7 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN8 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN9 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN10 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN11 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN12 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN13 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN14 SAN OAN cap_cmim w=14.38u l=14.38u
XCAN15 SAN OAN cap_cmim w=14.38u l=14.38u
* CiB units are 2.38 fF smaller: 16 trim LSBs under CiA, and 3.5 fF more for the wiring that the
* trim adds to the B side in the layout, so mid-code matches CiA on the extraction
XCBP0 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP1 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP2 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP3 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP4 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP5 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP6 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP7 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP8 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP9 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP10 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP11 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP12 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP13 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP14 SBP OBP cap_cmim w=14.325u l=14.325u
XCBP15 SBP OBP cap_cmim w=14.325u l=14.325u
XCBN0 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN1 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN2 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN3 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN4 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN5 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN6 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN7 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN8 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN9 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN10 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN11 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN12 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN13 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN14 SBN OBN cap_cmim w=14.325u l=14.325u
XCBN15 SBN OBN cap_cmim w=14.325u l=14.325u
XTRP SBP OBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA trim_array
XTRN SBN OBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDA VSSA trim_array

* capacitor A: straight
XSAP1 SAP AS SUMP VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XSAN1 SAN AS SUMN VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XOAP1 OUTP OAP AS ASB VDDA VSSA bootstrap_switch
XOAN1 OUTN OAN AS ASB VDDA VSSA bootstrap_switch

* capacitor A: crossed
XSAP2 SAP AX SUMN VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XSAN2 SAN AX SUMP VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XOAP2 OUTN OAP AX AXB VDDA VSSA bootstrap_switch
XOAN2 OUTP OAN AX AXB VDDA VSSA bootstrap_switch

* capacitor B: straight
XSBP1 SBP BS SUMP VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XSBN1 SBN BS SUMN VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XOBP1 OUTP OBP BS BSB VDDA VSSA bootstrap_switch
XOBN1 OUTN OBN BS BSB VDDA VSSA bootstrap_switch

* capacitor B: crossed
XSBP2 SBP BX SUMN VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XSBN2 SBN BX SUMP VSSA sg13_lv_nmos w=20u l=0.13u ng=10 as=2.55p ad=2.55p ps=30u pd=30u
XOBP2 OUTN OBP BX BXB VDDA VSSA bootstrap_switch
XOBN2 OUTP OBN BX BXB VDDA VSSA bootstrap_switch

* no estimated wire loads: the network is drawn, and its extraction carries them
.ends stage1_network
