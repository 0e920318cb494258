* SQUEF source-line driver

.subckt squef_sldrv SLEN SLENB SLREL SLRELB SL VPGM VDD VSS

* pull-up gate buffer
* The pull-up gate goes through two stages from SLENB and the pull-down gate through one from SLEN,
* so on SLEN the pull-down lets go before the pull-up turns on. Both edges of the pull-up gate are
* kept slow, because a fast SL edge drives over 100 uA into the unselected cells of the column.
XM1 PGB SLENB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the second stage only
XM2 PGB SLENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
XM3 PG PGB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the SL fall, about 10 ns so SL is down within the clock before WWL falls
XM4 PG PGB VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, sets the SL rise

* pull-down gate, NOR of SLEN and SLREL
* A third pull-up device, gated by SL itself, keeps the pull-down off until the pull-up has let SL
* fall, to avoid a crowbar from VPGM while the slow pull-up gate rises.
XM5 NGA SL VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; interlock, weak
XM6 NGB SLEN NGA VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets the SL fall
XM7 NG SLREL NGB VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM6
XM8 NG SLEN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
XM9 NG SLREL VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slows the release

* source-line switches
* The pull-up well sits on VDD, not VPGM. On VPGM its drain junction kicked every released SL up when
* the header turned on, and the SLs discharged through the fuses of the selected row.
XM10 SL PG VPGM VDD sg13_hv_pmos w=600u l=0.4u ng=60 as=117p ad=114p ps=643.4u pd=622.8u ; 13 Ohm at ss 3.6 V 125 C for 22 mA
XM11 SL NG VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; with the read switch, under 150 Ohm at 2.7 V hot and cold

.ends squef_sldrv
