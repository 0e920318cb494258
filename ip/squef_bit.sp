* SQUEF bit cell

.subckt squef_bit FT BL RWL WWL VSS

* fuse strip
XR1 FT N VSS rsil w=0.5u l=1.5u ; minimum width for the highest current density, 38 Ohm at tt

* program switch
XM1 N WWL VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 13 Ohm at ss 3.6 V 125 C

* read switch
XM2 BL RWL N VSS sg13_hv_nmos w=36u l=0.45u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; with the SL pull-down, under 150 Ohm at 2.7 V hot and cold

.ends squef_bit
