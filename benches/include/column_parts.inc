* SQUEF column bench parts

* Level-shifter output stage, the source of PCG, LOADB, SAEN, VSEL and VSELB in the macro
.subckt shifter_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends shifter_out

* Final stage of the RWL driver
.subckt row_out IN OUT VDD VSS
xp OUT IN VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn OUT IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends row_out

* One of the seven other flip-flops on VREF, with one cell of its column selected throughout and
* its bit line's extracted wire load. Its DOUT drives nothing, since no figure is taken from it.
.subckt other_column VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS rfuse=100
xsff BL VREF PCG LOADB SAEN Q DOUT VDD VDDC VSS squef_sff
xbit FT BL VDD VSS VSS squef_bit
xf SL FT squef_fuse r={rfuse}
xsl SL VDD VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xwire BL VSS cap_cmim w=6.3u l=6.3u ; 60 fF
.ends other_column
