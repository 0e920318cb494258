* SQUEF column
.subckt squef_col FT0 FT1 FT2 FT3 RWL0 RWL1 RWL2 RWL3 WWL0 WWL1 WWL2 WWL3 VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS VSSB

* cells
xbit0 FT0 BL RWL0 WWL0 VSSB squef_bit
xbit1 FT1 BL RWL1 WWL1 VSSB squef_bit
xbit2 FT2 BL RWL2 WWL2 VSSB squef_bit
xbit3 FT3 BL RWL3 WWL3 VSSB squef_bit

* sense flip-flop
xsense BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff

.ends squef_col
