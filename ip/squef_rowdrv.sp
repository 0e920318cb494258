* SQUEF row drivers

.subckt squef_rowdrv RWLEN RWLENB WWLEN WWLENB RWL WWL VDD VSS

* WWL predriver
XM1 WWLP WWLEN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns the final PMOS off in about 1 ns
XM2 WWLP WWLEN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small

* WWL final stage
* The pull-down gate comes straight from WWLENB, one stage ahead of the pull-up, so WWL is released
* before it is driven high. Both WWL edges are kept slow (about 12 ns at ff and -40 C, 40 ns at ss
* and 125 C), because every program gate couples its edge into its cell, and the edge current runs
* through the fuses of the selected row. The fall is slower still, because an SL not yet down when
* its cell turns off jumps to VPGM and charges the column's other cells through their fuses.
XM3 WWL WWLP VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 3.5 pF of program gates, rise set by this width
XM4 WWL WWLENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XM3, holds WWL low

* RWL predriver
XM5 RWLP RWLEN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the final PMOS gate
XM6 RWLP RWLEN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small

* RWL final stage
XM7 RWL RWLP VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.7 pF of read gates in a few ns
XM8 RWL RWLENB VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns the row off within half a clock

.ends squef_rowdrv
