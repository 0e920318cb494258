* SQUEF program shifter bank of the banked macro

.subckt squef_lsprog WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3 SLEN4 SLEN5 SLEN6 SLEN7
+ SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN PGMOK PGMOKB WWLEN0_H WWLENB0_H
+ WWLEN1_H WWLENB1_H WWLEN2_H WWLENB2_H WWLEN3_H WWLENB3_H SLEN0_H SLENB0_H SLEN1_H SLENB1_H SLEN2_H
+ SLENB2_H SLEN3_H SLENB3_H SLEN4_H SLENB4_H SLEN5_H SLENB5_H SLEN6_H SLENB6_H SLEN7_H SLENB7_H
+ SLREL0_H SLRELB0_H SLREL1_H SLRELB1_H SLREL2_H SLRELB2_H SLREL3_H SLRELB3_H SLREL4_H SLRELB4_H
+ SLREL5_H SLRELB5_H SLREL6_H SLRELB6_H SLREL7_H SLRELB7_H HDRB VDD VDDC VSS

* core-side complements
xinv_wwlen0 WWLEN0_N WWLEN0 VDDC VSS sg13g2_inv_1
xinv_wwlen1 WWLEN1_N WWLEN1 VDDC VSS sg13g2_inv_1
xinv_wwlen2 WWLEN2_N WWLEN2 VDDC VSS sg13g2_inv_1
xinv_wwlen3 WWLEN3_N WWLEN3 VDDC VSS sg13g2_inv_1
xinv_slen0 SLEN0_N SLEN0 VDDC VSS sg13g2_inv_1
xinv_slen1 SLEN1_N SLEN1 VDDC VSS sg13g2_inv_1
xinv_slen2 SLEN2_N SLEN2 VDDC VSS sg13g2_inv_1
xinv_slen3 SLEN3_N SLEN3 VDDC VSS sg13g2_inv_1
xinv_slen4 SLEN4_N SLEN4 VDDC VSS sg13g2_inv_1
xinv_slen5 SLEN5_N SLEN5 VDDC VSS sg13g2_inv_1
xinv_slen6 SLEN6_N SLEN6 VDDC VSS sg13g2_inv_1
xinv_slen7 SLEN7_N SLEN7 VDDC VSS sg13g2_inv_1
xinv_slrel0 SLREL0_N SLREL0 VDDC VSS sg13g2_inv_1
xinv_slrel1 SLREL1_N SLREL1 VDDC VSS sg13g2_inv_1
xinv_slrel2 SLREL2_N SLREL2 VDDC VSS sg13g2_inv_1
xinv_slrel3 SLREL3_N SLREL3 VDDC VSS sg13g2_inv_1
xinv_slrel4 SLREL4_N SLREL4 VDDC VSS sg13g2_inv_1
xinv_slrel5 SLREL5_N SLREL5 VDDC VSS sg13g2_inv_1
xinv_slrel6 SLREL6_N SLREL6 VDDC VSS sg13g2_inv_1
xinv_slrel7 SLREL7_N SLREL7 VDDC VSS sg13g2_inv_1
xinv_pgmen PGMEN_N PGMEN VDDC VSS sg13g2_inv_1

* level shifters
xls_wwlen0 WWLEN0 WWLEN0_N PGMOK PGMOKB WWLEN0_H WWLENB0_H VDD VSS squef_ls
xls_wwlen1 WWLEN1 WWLEN1_N PGMOK PGMOKB WWLEN1_H WWLENB1_H VDD VSS squef_ls
xls_wwlen2 WWLEN2 WWLEN2_N PGMOK PGMOKB WWLEN2_H WWLENB2_H VDD VSS squef_ls
xls_wwlen3 WWLEN3 WWLEN3_N PGMOK PGMOKB WWLEN3_H WWLENB3_H VDD VSS squef_ls
xls_slen0 SLEN0 SLEN0_N PGMOK PGMOKB SLEN0_H SLENB0_H VDD VSS squef_ls
xls_slen1 SLEN1 SLEN1_N PGMOK PGMOKB SLEN1_H SLENB1_H VDD VSS squef_ls
xls_slen2 SLEN2 SLEN2_N PGMOK PGMOKB SLEN2_H SLENB2_H VDD VSS squef_ls
xls_slen3 SLEN3 SLEN3_N PGMOK PGMOKB SLEN3_H SLENB3_H VDD VSS squef_ls
xls_slen4 SLEN4 SLEN4_N PGMOK PGMOKB SLEN4_H SLENB4_H VDD VSS squef_ls
xls_slen5 SLEN5 SLEN5_N PGMOK PGMOKB SLEN5_H SLENB5_H VDD VSS squef_ls
xls_slen6 SLEN6 SLEN6_N PGMOK PGMOKB SLEN6_H SLENB6_H VDD VSS squef_ls
xls_slen7 SLEN7 SLEN7_N PGMOK PGMOKB SLEN7_H SLENB7_H VDD VSS squef_ls
xls_slrel0 SLREL0 SLREL0_N PGMOK PGMOKB SLREL0_H SLRELB0_H VDD VSS squef_ls
xls_slrel1 SLREL1 SLREL1_N PGMOK PGMOKB SLREL1_H SLRELB1_H VDD VSS squef_ls
xls_slrel2 SLREL2 SLREL2_N PGMOK PGMOKB SLREL2_H SLRELB2_H VDD VSS squef_ls
xls_slrel3 SLREL3 SLREL3_N PGMOK PGMOKB SLREL3_H SLRELB3_H VDD VSS squef_ls
xls_slrel4 SLREL4 SLREL4_N PGMOK PGMOKB SLREL4_H SLRELB4_H VDD VSS squef_ls
xls_slrel5 SLREL5 SLREL5_N PGMOK PGMOKB SLREL5_H SLRELB5_H VDD VSS squef_ls
xls_slrel6 SLREL6 SLREL6_N PGMOK PGMOKB SLREL6_H SLRELB6_H VDD VSS squef_ls
xls_slrel7 SLREL7 SLREL7_N PGMOK PGMOKB SLREL7_H SLRELB7_H VDD VSS squef_ls
xls_pgmen PGMEN PGMEN_N PGMOK PGMOKB PGMEN_H HDRB VDD VSS squef_ls

.ends squef_lsprog
