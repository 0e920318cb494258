* SQUEF analog macro
.subckt squef_top RWLEN0 RWLEN1 RWLEN2 RWLEN3 WWLEN0 WWLEN1 WWLEN2 WWLEN3 SLEN0 SLEN1 SLEN2 SLEN3
+ SLEN4 SLEN5 SLEN6 SLEN7 SLREL0 SLREL1 SLREL2 SLREL3 SLREL4 SLREL5 SLREL6 SLREL7 PGMEN BL_PCG
+ BL_LOADB SAEN VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6
+ DOUT7 PFB VDD VDDC VSS

* control bus from the sequencer to the shifters, about 150 um of Metal2 each (estimate)
cwire_rwlen0 RWLEN0 VSS 15f
cwire_rwlen1 RWLEN1 VSS 15f
cwire_rwlen2 RWLEN2 VSS 15f
cwire_rwlen3 RWLEN3 VSS 15f
cwire_wwlen0 WWLEN0 VSS 15f
cwire_wwlen1 WWLEN1 VSS 15f
cwire_wwlen2 WWLEN2 VSS 15f
cwire_wwlen3 WWLEN3 VSS 15f
cwire_slen0 SLEN0 VSS 15f
cwire_slen1 SLEN1 VSS 15f
cwire_slen2 SLEN2 VSS 15f
cwire_slen3 SLEN3 VSS 15f
cwire_slen4 SLEN4 VSS 15f
cwire_slen5 SLEN5 VSS 15f
cwire_slen6 SLEN6 VSS 15f
cwire_slen7 SLEN7 VSS 15f
cwire_slrel0 SLREL0 VSS 15f
cwire_slrel1 SLREL1 VSS 15f
cwire_slrel2 SLREL2 VSS 15f
cwire_slrel3 SLREL3 VSS 15f
cwire_slrel4 SLREL4 VSS 15f
cwire_slrel5 SLREL5 VSS 15f
cwire_slrel6 SLREL6 VSS 15f
cwire_slrel7 SLREL7 VSS 15f
cwire_pgmen PGMEN VSS 15f
cwire_bl_pcg BL_PCG VSS 15f
cwire_bl_loadb BL_LOADB VSS 15f
cwire_saen SAEN VSS 15f
cwire_vsel VSEL VSS 15f
cwire_cmpen CMPEN VSS 15f
cwire_pd0 PD0 VSS 15f
cwire_pd1 PD1 VSS 15f
cwire_pd2 PD2 VSS 15f
cwire_pd3 PD3 VSS 15f
cwire_pd4 PD4 VSS 15f
cwire_pd5 PD5 VSS 15f
cwire_pd6 PD6 VSS 15f
cwire_pd7 PD7 VSS 15f

* core-side complements
xinv_rwlen0 RWLEN0_N RWLEN0 VDDC VSS sg13g2_inv_1
xinv_rwlen1 RWLEN1_N RWLEN1 VDDC VSS sg13g2_inv_1
xinv_rwlen2 RWLEN2_N RWLEN2 VDDC VSS sg13g2_inv_1
xinv_rwlen3 RWLEN3_N RWLEN3 VDDC VSS sg13g2_inv_1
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
xinv_bl_pcg BL_PCG_N BL_PCG VDDC VSS sg13g2_inv_1
xinv_bl_loadb BL_LOADB_N BL_LOADB VDDC VSS sg13g2_inv_1
xinv_saen SAEN_N SAEN VDDC VSS sg13g2_inv_1
xinv_vsel VSEL_N VSEL VDDC VSS sg13g2_inv_1
xinv_cmpen CMPEN_N CMPEN VDDC VSS sg13g2_inv_1
xinv_pd0 PD0_N PD0 VDDC VSS sg13g2_inv_1
xinv_pd1 PD1_N PD1 VDDC VSS sg13g2_inv_1
xinv_pd2 PD2_N PD2 VDDC VSS sg13g2_inv_1
xinv_pd3 PD3_N PD3 VDDC VSS sg13g2_inv_1
xinv_pd4 PD4_N PD4 VDDC VSS sg13g2_inv_1
xinv_pd5 PD5_N PD5 VDDC VSS sg13g2_inv_1
xinv_pd6 PD6_N PD6 VDDC VSS sg13g2_inv_1
xinv_pd7 PD7_N PD7 VDDC VSS sg13g2_inv_1

* power-on detector
xpor VDDC PGMOK PGMOKB VDD VSS squef_por

* level shifters
* Every shifter takes PGMOK, so with VDDC off each one is forced into its safe state.
xls_rwlen0 RWLEN0 RWLEN0_N PGMOK PGMOKB RWLEN0_H RWLENB0_H VDD VSS squef_ls
xls_rwlen1 RWLEN1 RWLEN1_N PGMOK PGMOKB RWLEN1_H RWLENB1_H VDD VSS squef_ls
xls_rwlen2 RWLEN2 RWLEN2_N PGMOK PGMOKB RWLEN2_H RWLENB2_H VDD VSS squef_ls
xls_rwlen3 RWLEN3 RWLEN3_N PGMOK PGMOKB RWLEN3_H RWLENB3_H VDD VSS squef_ls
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
xls_bl_pcg BL_PCG BL_PCG_N PGMOK PGMOKB PCG PCGB_H VDD VSS squef_ls
* The load shifter takes its inputs swapped and drives LOADB from OUTB, so PGMOK low leaves the
* loads off (LOADB high) like every other forced output.
xls_bl_loadb BL_LOADB_N BL_LOADB PGMOK PGMOKB LOAD_H LOADB VDD VSS squef_ls
xls_saen SAEN SAEN_N PGMOK PGMOKB SAEN_H SAENB_H VDD VSS squef_ls
xls_vsel VSEL VSEL_N PGMOK PGMOKB VSEL_H VSELB_H VDD VSS squef_ls
xls_cmpen CMPEN CMPEN_N PGMOK PGMOKB CMPEN_H CMPENB_H VDD VSS squef_ls
xls_pd0 PD0 PD0_N PGMOK PGMOKB PD0_H PDB0_H VDD VSS squef_ls
xls_pd1 PD1 PD1_N PGMOK PGMOKB PD1_H PDB1_H VDD VSS squef_ls
xls_pd2 PD2 PD2_N PGMOK PGMOKB PD2_H PDB2_H VDD VSS squef_ls
xls_pd3 PD3 PD3_N PGMOK PGMOKB PD3_H PDB3_H VDD VSS squef_ls
xls_pd4 PD4 PD4_N PGMOK PGMOKB PD4_H PDB4_H VDD VSS squef_ls
xls_pd5 PD5 PD5_N PGMOK PGMOKB PD5_H PDB5_H VDD VSS squef_ls
xls_pd6 PD6 PD6_N PGMOK PGMOKB PD6_H PDB6_H VDD VSS squef_ls
xls_pd7 PD7 PD7_N PGMOK PGMOKB PD7_H PDB7_H VDD VSS squef_ls

* array
xarray RWLEN0_H RWLEN1_H RWLEN2_H RWLEN3_H RWLENB0_H RWLENB1_H RWLENB2_H RWLENB3_H WWLEN0_H WWLEN1_H
+ WWLEN2_H WWLEN3_H WWLENB0_H WWLENB1_H WWLENB2_H WWLENB3_H SLEN0_H SLEN1_H SLEN2_H SLEN3_H SLEN4_H
+ SLEN5_H SLEN6_H SLEN7_H SLENB0_H SLENB1_H SLENB2_H SLENB3_H SLENB4_H SLENB5_H SLENB6_H SLENB7_H
+ SLREL0_H SLREL1_H SLREL2_H SLREL3_H SLREL4_H SLREL5_H SLREL6_H SLREL7_H SLRELB0_H SLRELB1_H
+ SLRELB2_H SLRELB3_H SLRELB4_H SLRELB5_H SLRELB6_H SLRELB7_H HDRB PCG LOADB SAEN_H VSEL_H VSELB_H
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDC VSS squef_array

* pass/fail compare
xcmp PD0_H PD1_H PD2_H PD3_H PD4_H PD5_H PD6_H PD7_H PDB0_H PDB1_H PDB2_H PDB3_H PDB4_H
+ PDB5_H PDB6_H PDB7_H Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 CMPEN_H PFB VDD VDDC
+ VSS squef_cmp

.ends squef_top
