* SQUEF source-line driver

.subckt squef_sldrv SLEN SLENB SLREL SLRELB LOADB SL VPGM VDD VSS

* pull-up gate buffer
* The pull-up gate goes through two stages from SLENB and the pull-down gate through one from SLEN,
* so on SLEN the pull-down lets go before the pull-up turns on. Both edges of the pull-up gate are
* kept slow, because every SL edge charges the cells of the column through their fuses.
XM1 PGB SLENB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the second stage only
XM2 PGB SLENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
XM3 PG PGB VDD VDD sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets the SL fall, which must end within the five release clocks before WWL falls; widened with XM10 to keep its slew
XM4 PG PGB VSS VSS sg13_hv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, sets the SL rise, slow enough that the column's other fuses see little edge current

* bleed
* Once the pull-up gate is up, a weak pull-down that waits on nothing else lets SL down. A fuse that
* blows open leaves SL at VPGM with no load, and without the bleed the main pull-down below would
* wait on SL for ever.
XM15 SL PG BLD VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two in series, under 20 uA in each other fuse of the column
XM16 BLD SLRELB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off while the column is released

* SL sense, low threshold and late release
* SLH falls only once SL has stayed below about 0.7 V for some 20 ns, so the main pull-down turns
* on after the bleed or the program loop has taken SL nearly to VSS. Switched in earlier, the 48 um
* pull-down drops SL in about a nanosecond and drives over 100 uA through each fuse of the column.
XM17 SLB SL VDD VDD sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, for a switching point near the NMOS threshold
XM18 SLB SL VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off in standby, kept small
XM19 SLH SLB VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; blocks the pull-down at once when SL rises
XM20 SLH SLB VSS VSS sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, sets the delay with XC1
XC1 SLH VSS cap_cmim w=10u l=10u ; about 140 fF

* main pull-down gate, NOR of SLEN, SLREL and SLH
XM5 NGA SLH VDD VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; interlock, weak
XM6 NGB SLEN NGA VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets the SL fall
XM7 NG SLREL NGB VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM6
XM8 NG SLEN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
XM9 NG SLREL VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, slows the release
XM14 NG SLH VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds NG low while SL is up

* read hold
* While the bit-line loads are on, the pull-down is on whatever the SL sense says. Without it the
* sense and the read current hold each other: SL above the sense level keeps the pull-down off, and
* the read current through the bleed keeps SL up, a second DC state with a read path of tens of
* kOhm. No read overlaps a program pulse, its release or its settle clocks, so the sense still acts
* where it is needed, after a pulse.
XM21 NG LOADB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; overrides XM14, about three times its strength

* source-line switches
* The pull-up well sits on VDD, not VPGM. On VPGM its drain junction kicked every released SL up when
* the header turned on, and the SLs discharged through the fuses of the selected row.
XM10 SL PG VPGM VDD sg13_hv_pmos w=1000u l=0.4u ng=100 as=192.9p ad=190p ps=1058.58u pd=1038u ; 10.7 Ohm at ss 3.6 V 125 C, so SL jumps less when the fuse blows
XM11 SL NG VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; with the read switch, under 150 Ohm at 2.7 V hot and cold

.ends squef_sldrv
