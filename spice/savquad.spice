* savquad: fourth-order band-pass delta-sigma modulator (top level, included by decks)
.include integrator1.spice
.include integrator2.spice

.subckt savquad INP INN VREFP VREFN VCM IBIAS CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT
+ VDDA VSSA VDDD VSSD

* bias
XBIAS IBIAS VBP1 VBPC1 VBNC1 VBN1 VBP2 VBPC2 VBNC2 VBN2 VCMI VDDA VSSA bias_mirror

* phases and selects
XCLK CLK SEL PA_POL PB_POL DOUT RST_N P1 P1B P1E P2 P2B P2E STROBE D D_N DB DB_N
+ A1S A1SB A1X A1XB B1S B1SB B1X B1XB A2S A2SB A2X A2XB B2S B2SB B2X B2XB VDDD VSSD clock_generator
XSEQ P1 RST_N COMP SEL PA_POL PB_POL DOUT VDDD VSSD sequencer

* resonators
XI1 INP INN VREFP VREFN VCM VCMI V1P V1N CMC1
+ P1 P1B P1E P2 P2B P2E D D_N DB DB_N A1S A1SB A1X A1XB B1S B1SB B1X B1XB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBP1 VBPC1 VBNC1 VBN1 VDDA VSSA integrator1
XI2 V1P V1N VREFP VREFN VCM VCMI V2P V2N CMC2
+ P1 P1B P1E P2 P2B P2E D D_N DB DB_N A2S A2SB A2X A2XB B2S B2SB B2X B2XB
+ VBP2 VBPC2 VBNC2 VBN2 VDDA VSSA integrator2

* quantiser, crossed: stage 2 still shows the old polarity at the strobe
XCMP V2N V2P STROBE COMP COMPB VDDA VSSA comparator

* reference and common-mode decoupling
XDRP VREFP VSSA cap_cmim w=60u l=60u
XDRP2 VREFP VSSA cap_cmim w=60u l=60u
XDRN VREFN VSSA cap_cmim w=60u l=60u
XDRN2 VREFN VSSA cap_cmim w=60u l=60u
XDRC VCM VSSA cap_cmim w=60u l=60u

* wire loads between the clock generator and the networks, estimated
CWP1 P1 VSSD 50f
CWP1B P1B VSSD 50f
CWP2 P2 VSSD 50f
CWP2B P2B VSSD 50f
CWP1E P1E VSSD 30f
CWP2E P2E VSSD 30f
CWSTROBE STROBE VSSD 10f
CWD D VSSD 20f
CWDN D_N VSSD 20f
CWDB DB VSSD 20f
CWDBN DB_N VSSD 20f
CWA1S A1S VSSD 20f
CWA1SB A1SB VSSD 20f
CWA1X A1X VSSD 20f
CWA1XB A1XB VSSD 20f
CWB1S B1S VSSD 20f
CWB1SB B1SB VSSD 20f
CWB1X B1X VSSD 20f
CWB1XB B1XB VSSD 20f
CWA2S A2S VSSD 20f
CWA2SB A2SB VSSD 20f
CWA2X A2X VSSD 20f
CWA2XB A2XB VSSD 20f
CWB2S B2S VSSD 20f
CWB2SB B2SB VSSD 20f
CWB2X B2X VSSD 20f
CWB2XB B2XB VSSD 20f
.ends savquad
