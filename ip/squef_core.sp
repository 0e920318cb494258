* SQUEF drawn column
.subckt squef_core FT0 FT1 FT2 FT3 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 PCG LOADB SAEN VSEL VSELB VREF Q DOUT VDD VDDC VSS VSSB

xcolumn FT0 FT1 FT2 FT3 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS VSSB squef_col
xvref LOADB PCG VSEL VSELB VREF VDD VSS squef_vref

.ends squef_core
