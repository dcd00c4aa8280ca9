* bias_mirror: cascoded mirror from a 10 uA input, one branch per OTA, and VCMI
.subckt bias_mirror IBIAS VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMI VDDA VSSA

* input stack, 1.25 uA per finger, gm/ID 18
* Every NMOS copy below uses the same 2.5 um finger, so the finger count sets its current.
XMI1 IBIAS IBIAS NBOT VSSA sg13_lv_nmos w=20u l=2u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u
XMI2 NBOT NBOT VSSA VSSA sg13_lv_nmos w=20u l=2u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u

* VBP1, one finger of the PMOS source with its cascode, 7.5 uA
XP1S PS1 VBP1 VDDA VDDA sg13_lv_pmos w=8.8u l=1u ng=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XP1C VBP1 VBPC1 PS1 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XN1PC VBP1 IBIAS N1P VSSA sg13_lv_nmos w=15u l=2u ng=6 as=5.1p ad=5.1p ps=34.08u pd=34.08u
XN1PB N1P NBOT VSSA VSSA sg13_lv_nmos w=15u l=2u ng=6 as=5.1p ad=5.1p ps=34.08u pd=34.08u

* VBPC1, 10 uA
* The triode device under the diode puts about 0.2 V across the OTA's PMOS sources.
* This copy is not cascoded because VBPC1 falls to 0.33 V at ss_hot.
XP1T PT1 VBPC1 VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XP1D VBPC1 VBPC1 PT1 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XN1DB VBPC1 NBOT VSSA VSSA sg13_lv_nmos w=20u l=2u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u

* VBNC1, regulator current, 5 uA
XP1R VBNC1 VBNC1 VDDA VDDA sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN1RC VBNC1 IBIAS N1R VSSA sg13_lv_nmos w=10u l=2u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u
XN1RB N1R NBOT VSSA VSSA sg13_lv_nmos w=10u l=2u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u

* VBN1, one-finger replica of an OTA half with its regulated cascode
* The sink copy runs at the OTA's fold-node voltage, so a CMC equal to VBN1 balances the
* OTA's currents and the output common mode lands on VCM.
XQ1S QS1 VBP1 VDDA VDDA sg13_lv_pmos w=8.8u l=1u ng=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XQ1C VBN1 VBPC1 QS1 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XQ1N VBN1 QG1 QX1 VSSA sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XQ1K QX1 VBN1 VSSA VSSA sg13_lv_nmos w=2.55u l=1u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
* The regulator runs at a tenth of the OTA's (VBNC1 copy of 6 um against 60 um), so it is a
* tenth as wide and QX1 sits within 15 mV of the OTA's fold node. At the OTA's width it held
* QX1 86 mV low at tt and 102 mV low at ff_hot_1v08, below the sink copy's saturation voltage.
XQ1G QG1 QX1 VSSA VSSA sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XQ1L QG1 VBNC1 VDDA VDDA sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* stage 1 decoupling, PMOS gates to VDDA
XCVBP1 VDDA VBP1 cap_cmim w=30u l=30u
XCVBPC1 VDDA VBPC1 cap_cmim w=30u l=30u
XCVBNC1 VDDA VBNC1 cap_cmim w=30u l=30u
XCVBN1 VBN1 VSSA cap_cmim w=30u l=30u

* stage 2 at half the current
XP2S PS2 VBP2 VDDA VDDA sg13_lv_pmos w=8.8u l=1u ng=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XP2C VBP2 VBPC2 PS2 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XN2PC VBP2 IBIAS N2P VSSA sg13_lv_nmos w=7.5u l=2u ng=3 as=2.55p ad=2.55p ps=17.04u pd=17.04u
XN2PB N2P NBOT VSSA VSSA sg13_lv_nmos w=7.5u l=2u ng=3 as=2.55p ad=2.55p ps=17.04u pd=17.04u

XP2T PT2 VBPC2 VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XP2D VBPC2 VBPC2 PT2 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XN2DB VBPC2 NBOT VSSA VSSA sg13_lv_nmos w=10u l=2u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u

XP2R VBNC2 VBNC2 VDDA VDDA sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN2RC VBNC2 IBIAS N2R VSSA sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
XN2RB N2R NBOT VSSA VSSA sg13_lv_nmos w=5u l=2u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u

XQ2S QS2 VBP2 VDDA VDDA sg13_lv_pmos w=8.8u l=1u ng=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
XQ2C VBN2 VBPC2 QS2 VDDA sg13_lv_pmos w=5.75u l=0.5u ng=1 as=1.955p ad=1.955p ps=12.18u pd=12.18u
XQ2N VBN2 QG2 QX2 VSSA sg13_lv_nmos w=2.7u l=0.5u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XQ2K QX2 VBN2 VSSA VSSA sg13_lv_nmos w=2.55u l=1u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u
XQ2G QG2 QX2 VSSA VSSA sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XQ2L QG2 VBNC2 VDDA VDDA sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

XCVBP2 VDDA VBP2 cap_cmim w=30u l=30u
XCVBPC2 VDDA VBPC2 cap_cmim w=30u l=30u
XCVBNC2 VDDA VBNC2 cap_cmim w=30u l=30u
XCVBN2 VBN2 VSSA cap_cmim w=30u l=30u

* VCMI, a wide diode over an input-pair copy, 40 uA
* VCMI follows VDDA less two VSG, so the tail keeps 0.35 to 0.45 V at every corner
* while VCMI itself moves from 0.09 V (ss_cold) to 0.48 V (ff_cold).
* The sink must take the summing nodes' start-up charge, some picocoulombs. At 10 uA it let
* VCMI rise to 0.44 V at ss_cold and bring it back only after 70 cycles.
XMA VCA VCA VDDA VDDA sg13_lv_pmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u
XMB VCMI VCMI VCA VCA sg13_lv_pmos w=26.8u l=0.26u ng=4 as=9.11p ad=9.11p ps=56.3u pd=56.3u
XNV VCMI NBOT VSSA VSSA sg13_lv_nmos w=80u l=2u ng=32 as=27.2p ad=27.2p ps=181.8u pd=181.8u
XCVCMI1 VCMI VSSA cap_cmim w=40u l=40u
XCVCMI2 VCMI VSSA cap_cmim w=40u l=40u

.ends bias_mirror
