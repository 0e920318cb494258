* SQUEF compare shifter bank of the banked macro

.subckt squef_lscmp VSEL CMPEN PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PGMOK PGMOKB VSEL_H VSELB_H CMPEN_H
+ PD0_H PDB0_H PD1_H PDB1_H PD2_H PDB2_H PD3_H PDB3_H PD4_H PDB4_H PD5_H PDB5_H PD6_H PDB6_H PD7_H
+ PDB7_H VDD VDDC VSS

* core-side complements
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

* level shifters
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

.ends squef_lscmp
