* savquad clock generator: non-overlapping phases, comparator strobe, DAC gating and capacitor selects
.subckt clock_generator CLK SEL PA_POL PB_POL Y RST_N P1 P1B P1E P2 P2B P2E STROBE D D_N DB DB_N
+ A1S A1SB A1X A1XB B1S B1SB B1X B1XB A2S A2SB A2X A2XB B2S B2SB B2X B2XB VDDD VSSD

* Cross-coupled NOR pair
* Each NOR sees the other phase at its loaded output through one delay cell, which sets the
* non-overlap gap. The P1 side sees CLK through one inverter, so P1E falls on CLK alone.
Xclk_inv clk_b CLK VDDD VSSD sg13g2_inv_2
Xp1_nor p1_0 clk_b p2_late VDDD VSSD sg13g2_nor2_2
Xp2_nor p2_0 CLK p1_late VDDD VSSD sg13g2_nor2_2
Xp1_late p1_late P1 VDDD VSSD sg13g2_dlygate4sd1_1
Xp2_late p2_late P2 VDDD VSSD sg13g2_dlygate4sd1_1

* Phase 1 drivers
* P1E leaves the chain four stages ahead of P1, so the summing-side switches open first.
Xp1_1 p1_1 p1_0 VDDD VSSD sg13g2_inv_4
Xp1e P1E p1_1 VDDD VSSD sg13g2_inv_8
Xp1_2 p1_2 p1_1 VDDD VSSD sg13g2_inv_2
Xp1_3 p1_3 p1_2 VDDD VSSD sg13g2_inv_2
Xp1_4 p1_4 p1_3 VDDD VSSD sg13g2_inv_4
Xp1_5 p1_5 p1_4 VDDD VSSD sg13g2_inv_4
Xp1 P1 p1_5 VDDD VSSD sg13g2_inv_16
Xp1b_4 p1b_4 p1_3 VDDD VSSD sg13g2_inv_4
Xp1b P1B p1b_4 VDDD VSSD sg13g2_inv_16

* Phase 2 drivers
Xp2_1 p2_1 p2_0 VDDD VSSD sg13g2_inv_4
Xp2e P2E p2_1 VDDD VSSD sg13g2_inv_8
Xp2_2 p2_2 p2_1 VDDD VSSD sg13g2_inv_2
Xp2_3 p2_3 p2_2 VDDD VSSD sg13g2_inv_2
Xp2_4 p2_4 p2_3 VDDD VSSD sg13g2_inv_4
Xp2_5 p2_5 p2_4 VDDD VSSD sg13g2_inv_4
Xp2 P2 p2_5 VDDD VSSD sg13g2_inv_16
Xp2b_4 p2b_4 p2_3 VDDD VSSD sg13g2_inv_4
Xp2b P2B p2b_4 VDDD VSSD sg13g2_inv_16

* Comparator strobe
* High from P2 falling until P1 has fallen, ahead of the delayed P2 side.
Xstrobe_off strobe_off CLK P1 VDDD VSSD sg13g2_nor2_1
Xstrobe_nor strobe_0 strobe_off P2 VDDD VSSD sg13g2_nor2_1
Xstrobe_1 strobe_1 strobe_0 VDDD VSSD sg13g2_inv_1
Xstrobe STROBE strobe_1 VDDD VSSD sg13g2_inv_2

* DAC gating
Xy_inv y_b Y VDDD VSSD sg13g2_inv_1
Xd_nand d_0 p2_4 Y VDDD VSSD sg13g2_nand2_1
Xd D d_0 VDDD VSSD sg13g2_inv_4
Xd_n_1 d_n_1 d_0 VDDD VSSD sg13g2_inv_2
Xd_n D_N d_n_1 VDDD VSSD sg13g2_inv_4
Xdb_nand db_0 p2_4 y_b VDDD VSSD sg13g2_nand2_1
Xdb DB db_0 VDDD VSSD sg13g2_inv_4
Xdb_n_1 db_n_1 db_0 VDDD VSSD sg13g2_inv_2
Xdb_n DB_N db_n_1 VDDD VSSD sg13g2_inv_4

* Polarity
* A polarity bit moves only while its capacitor is off in both stages, so straight and
* crossed selects never switch together and need no interlock of their own.
Xpa_inv pa_b PA_POL VDDD VSSD sg13g2_inv_1
Xpb_inv pb_b PB_POL VDDD VSSD sg13g2_inv_1

* Integrator reset
* While RST_N is low, capacitor A is selected straight and crossed in P1 and capacitor B in
* P2, so each OTA's outputs and summing nodes stay joined and every differential state is
* cleared. This also recovers the loop from an overload. Each pair must drop out for one
* phase every cycle, because a bootstrapped select held on from power-up never charges its
* boost capacitor and does not conduct at ss_cold.
Xreset_a reset_a RST_N p1_3 VDDD VSSD sg13g2_nor2_1
Xreset_b reset_b RST_N p2_3 VDDD VSSD sg13g2_nor2_1

* Stage 1 break-before-make
* A capacitor is enabled only while both selects of the other one are low at the outputs.
Xsel1_inv sel1_b SEL VDDD VSSD sg13g2_inv_1
Xa1_nor a1_on SEL b1_busy VDDD VSSD sg13g2_nor2_1
Xb1_nor b1_on sel1_b a1_busy VDDD VSSD sg13g2_nor2_1
Xa1_busy a1_busy A1SB A1XB VDDD VSSD sg13g2_nand2_1
Xb1_busy b1_busy B1SB B1XB VDDD VSSD sg13g2_nand2_1

* Stage 1 selects
Xa1s_gate a1s_0 a1_on pa_b reset_a VDDD VSSD sg13g2_a21oi_1
Xa1s A1S a1s_0 VDDD VSSD sg13g2_inv_4
Xa1sb_1 a1sb_1 a1s_0 VDDD VSSD sg13g2_inv_2
Xa1sb A1SB a1sb_1 VDDD VSSD sg13g2_inv_4
Xa1x_gate a1x_0 a1_on PA_POL reset_a VDDD VSSD sg13g2_a21oi_1
Xa1x A1X a1x_0 VDDD VSSD sg13g2_inv_4
Xa1xb_1 a1xb_1 a1x_0 VDDD VSSD sg13g2_inv_2
Xa1xb A1XB a1xb_1 VDDD VSSD sg13g2_inv_4
Xb1s_gate b1s_0 b1_on pb_b reset_b VDDD VSSD sg13g2_a21oi_1
Xb1s B1S b1s_0 VDDD VSSD sg13g2_inv_4
Xb1sb_1 b1sb_1 b1s_0 VDDD VSSD sg13g2_inv_2
Xb1sb B1SB b1sb_1 VDDD VSSD sg13g2_inv_4
Xb1x_gate b1x_0 b1_on PB_POL reset_b VDDD VSSD sg13g2_a21oi_1
Xb1x B1X b1x_0 VDDD VSSD sg13g2_inv_4
Xb1xb_1 b1xb_1 b1x_0 VDDD VSSD sg13g2_inv_2
Xb1xb B1XB b1xb_1 VDDD VSSD sg13g2_inv_4

* Stage 2 select delay
* Eight delay cells hold stage 2 on its old capacitor until the comparator has regenerated,
* at least 2 ns after STROBE rises even at ff_cold.
Xsel2_1 sel2_1 SEL VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_2 sel2_2 sel2_1 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_3 sel2_3 sel2_2 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_4 sel2_4 sel2_3 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_5 sel2_5 sel2_4 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_6 sel2_6 sel2_5 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_7 sel2_7 sel2_6 VDDD VSSD sg13g2_dlygate4sd3_1
Xsel2_8 sel2 sel2_7 VDDD VSSD sg13g2_dlygate4sd3_1

* Stage 2 break-before-make
Xsel2_inv sel2_b sel2 VDDD VSSD sg13g2_inv_1
Xa2_nor a2_on sel2 b2_busy VDDD VSSD sg13g2_nor2_1
Xb2_nor b2_on sel2_b a2_busy VDDD VSSD sg13g2_nor2_1
Xa2_busy a2_busy A2SB A2XB VDDD VSSD sg13g2_nand2_1
Xb2_busy b2_busy B2SB B2XB VDDD VSSD sg13g2_nand2_1

* Stage 2 selects
Xa2s_gate a2s_0 a2_on pa_b reset_a VDDD VSSD sg13g2_a21oi_1
Xa2s A2S a2s_0 VDDD VSSD sg13g2_inv_4
Xa2sb_1 a2sb_1 a2s_0 VDDD VSSD sg13g2_inv_2
Xa2sb A2SB a2sb_1 VDDD VSSD sg13g2_inv_4
Xa2x_gate a2x_0 a2_on PA_POL reset_a VDDD VSSD sg13g2_a21oi_1
Xa2x A2X a2x_0 VDDD VSSD sg13g2_inv_4
Xa2xb_1 a2xb_1 a2x_0 VDDD VSSD sg13g2_inv_2
Xa2xb A2XB a2xb_1 VDDD VSSD sg13g2_inv_4
Xb2s_gate b2s_0 b2_on pb_b reset_b VDDD VSSD sg13g2_a21oi_1
Xb2s B2S b2s_0 VDDD VSSD sg13g2_inv_4
Xb2sb_1 b2sb_1 b2s_0 VDDD VSSD sg13g2_inv_2
Xb2sb B2SB b2sb_1 VDDD VSSD sg13g2_inv_4
Xb2x_gate b2x_0 b2_on PB_POL reset_b VDDD VSSD sg13g2_a21oi_1
Xb2x B2X b2x_0 VDDD VSSD sg13g2_inv_4
Xb2xb_1 b2xb_1 b2x_0 VDDD VSSD sg13g2_inv_2
Xb2xb B2XB b2xb_1 VDDD VSSD sg13g2_inv_4
.ends clock_generator
