* SQUEF read shifter bank of the banked macro

.subckt squef_lsread RWLEN0 RWLEN1 RWLEN2 RWLEN3 BL_PCG BL_LOADB SAEN PGMOK PGMOKB RWLEN0_H
+ RWLENB0_H RWLEN1_H RWLENB1_H RWLEN2_H RWLENB2_H RWLEN3_H RWLENB3_H PCG LOADB SAEN_H VDD VDDC VSS

* core-side complements
xinv_rwlen0 RWLEN0_N RWLEN0 VDDC VSS sg13g2_inv_1
xinv_rwlen1 RWLEN1_N RWLEN1 VDDC VSS sg13g2_inv_1
xinv_rwlen2 RWLEN2_N RWLEN2 VDDC VSS sg13g2_inv_1
xinv_rwlen3 RWLEN3_N RWLEN3 VDDC VSS sg13g2_inv_1
xinv_bl_pcg BL_PCG_N BL_PCG VDDC VSS sg13g2_inv_1
xinv_bl_loadb BL_LOADB_N BL_LOADB VDDC VSS sg13g2_inv_1
xinv_saen SAEN_N SAEN VDDC VSS sg13g2_inv_1

* level shifters
xls_rwlen0 RWLEN0 RWLEN0_N PGMOK PGMOKB RWLEN0_H RWLENB0_H VDD VSS squef_ls
xls_rwlen1 RWLEN1 RWLEN1_N PGMOK PGMOKB RWLEN1_H RWLENB1_H VDD VSS squef_ls
xls_rwlen2 RWLEN2 RWLEN2_N PGMOK PGMOKB RWLEN2_H RWLENB2_H VDD VSS squef_ls
xls_rwlen3 RWLEN3 RWLEN3_N PGMOK PGMOKB RWLEN3_H RWLENB3_H VDD VSS squef_ls
xls_bl_pcg BL_PCG BL_PCG_N PGMOK PGMOKB PCG PCGB_H VDD VSS squef_ls
* The load shifter takes its inputs swapped and drives LOADB from OUTB, so PGMOK low leaves the
* loads off (LOADB high) like every other forced output.
xls_bl_loadb BL_LOADB_N BL_LOADB PGMOK PGMOKB LOAD_H LOADB VDD VSS squef_ls
xls_saen SAEN SAEN_N PGMOK PGMOKB SAEN_H SAENB_H VDD VSS squef_ls

.ends squef_lsread
