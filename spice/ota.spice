* ota: folded cascode with PMOS inputs, regulated NMOS cascodes and switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN CMC VCM PH1 PH2 PH1B PH2B VBP VBPC VBNC VBN VDDA VSSA
XCORE FOLDP FOLDN FOLDP FOLDN INP INN OUTP OUTN CMC VCM PH1 PH2 PH1B PH2B VBP VBPC VBNC VBN VDDA VSSA
+ ota_core
.ends ota

* The regulators sense the fold nodes through pins of their own (SENSEP, SENSEN), so that a
* testbench can open each regulator loop there. Every circuit uses ota, which ties them.
.subckt ota_core SENSEP SENSEN FOLDP FOLDN INP INN OUTP OUTN CMC VCM PH1 PH2 PH1B PH2B VBP VBPC VBNC VBN
+ VDDA VSSA

* tail, gm/ID 12, 0.85 uA/um, same finger as the PMOS sources
* The core runs at 1.5 times the first sizing (0.45 mA tail in stage 1). At 0.3 mA the loaded
* stage-1 loop crossed at 126 MHz, not the planned 208 MHz, and the slewing took half the phase.
XM0 TAIL VBP VDDA VDDA sg13_lv_pmos w=528u l=1u ng=60 as=179.5p ad=179.5p ps=1097u pd=1097u

* input pair, gm/ID 15, 1.5 uA/um, fT 2.7 GHz
* The bulk sits on the tail to keep VSG low at ss_cold.
XM1 FOLDN INP TAIL TAIL sg13_lv_pmos w=150u l=0.26u ng=15 as=51p ad=51p ps=310.2u pd=310.2u
XM2 FOLDP INN TAIL TAIL sg13_lv_pmos w=150u l=0.26u ng=15 as=51p ad=51p ps=310.2u pd=310.2u

* sinks, gm/ID 12.6, 2.9 uA/um, three units of six on CMC
XM3PA FOLDP VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3PB FOLDP VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3PC FOLDP VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3PD FOLDP CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3PE FOLDP CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3PF FOLDP CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3NA FOLDN VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3NB FOLDN VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3NC FOLDN VBN VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3ND FOLDN CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3NE FOLDN CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u
XM3NF FOLDN CMC VSSA VSSA sg13_lv_nmos w=25.5u l=1u ng=10 as=8.67p ad=8.67p ps=57.8u pd=57.8u

* NMOS cascodes, gm/ID 16, 2.8 uA/um
XM5P OUTP GATEP FOLDP VSSA sg13_lv_nmos w=81u l=0.5u ng=30 as=27.54p ad=27.54p ps=182.4u pd=182.4u
XM5N OUTN GATEN FOLDN VSSA sg13_lv_nmos w=81u l=0.5u ng=30 as=27.54p ad=27.54p ps=182.4u pd=182.4u

* cascode regulators, 1.1 uA/um, loads gm/ID 12
* A plain cascode only reaches gm/gds 19 at this low drain voltage, which caps the gain near
* 50 dB. The regulator holds each fold node at its own VGS (0.27 V at tt, 0.35 V at ss_cold)
* and multiplies the cascode's output resistance by its gain. VBNC, a PMOS gate bias from
* bias_mirror, sets the regulator current (50 uA in stage 1).
* The P2 kick on the summing nodes cuts the cascode gate off while the OTA slews. The load's
* current alone brings the gate back, so it is ten units wide: at 25 uA the gate returned
* only 7 ns into the phase.
XM6P GATEP SENSEP VSSA VSSA sg13_lv_nmos w=45u l=0.5u ng=5 as=15.3p ad=15.3p ps=93.4u pd=93.4u
XM6N GATEN SENSEN VSSA VSSA sg13_lv_nmos w=45u l=0.5u ng=5 as=15.3p ad=15.3p ps=93.4u pd=93.4u
XM7P GATEP VBNC VDDA VDDA sg13_lv_pmos w=60u l=1u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u
XM7N GATEN VBNC VDDA VDDA sg13_lv_pmos w=60u l=1u ng=10 as=20.4p ad=20.4p ps=126.8u pd=126.8u

* PMOS cascodes, gm/ID 13, 1.3 uA/um
XM8P OUTP VBPC SRCP VDDA sg13_lv_pmos w=172.5u l=0.5u ng=30 as=58.65p ad=58.65p ps=365.4u pd=365.4u
XM8N OUTN VBPC SRCN VDDA sg13_lv_pmos w=172.5u l=0.5u ng=30 as=58.65p ad=58.65p ps=365.4u pd=365.4u

* PMOS sources, gm/ID 12, 0.85 uA/um
XM9P SRCP VBP VDDA VDDA sg13_lv_pmos w=264u l=1u ng=30 as=89.76p ad=89.76p ps=548.4u pd=548.4u
XM9N SRCN VBP VDDA VDDA sg13_lv_pmos w=264u l=1u ng=30 as=89.76p ad=89.76p ps=548.4u pd=548.4u

* common-mode sense and refresh capacitors
XCCP CMC OUTP cap_cmim w=10u l=10u
XCCN CMC OUTN cap_cmim w=10u l=10u
XCRP REFP RESP cap_cmim w=7u l=7u
XCRN REFN RESN cap_cmim w=7u l=7u

* refresh, output side: VCM in PH1, outputs in PH2
XSVP VCM RESP PH1 PH1B VDDA VSSA bootstrap_switch
XSVN VCM RESN PH1 PH1B VDDA VSSA bootstrap_switch
XSOP OUTP RESP PH2 PH2B VDDA VSSA bootstrap_switch
XSON OUTN RESN PH2 PH2B VDDA VSSA bootstrap_switch

* refresh, control side: VBN in PH1, CMC in PH2
* These are plain NMOS although CMC sits near 0.4 V. A bootstrapped switch takes its gate
* charge, some tens of fC, from its A side on every cycle. On CMC that charge, over the
* 75 fF refresh capacitor, would move the output common mode by hundreds of millivolts.
* These switches only carry the refresh charge, so a weak switch at ss_cold just slows
* the common-mode loop.
XSBP REFP PH1 VBN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSBN REFN PH1 VBN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCP REFP PH2 CMC VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCN REFN PH2 CMC VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota_core
