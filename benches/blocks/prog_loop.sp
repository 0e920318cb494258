SQUEF program loop of one column

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* core-side enables through the core's output resistance
* Row 0 of column A is programmed first: WWL0 and the header go on at 20 ns, column B is released
* at 30 ns, SL A goes on at 60 ns and off at 300 ns, and WWL0, the header and column B's release
* go off 90 to 100 ns later, as the sequencer's five release clocks hold them. The fuse of that cell
* blows open during the pulse. Row 1 of column B is then programmed the same way from 600 ns, 300 ns
* after SL A's enable fell, the least spacing that the sequencer's release, settle, capture and
* word-line clocks allow, with column A released, so the intact fuse of row 1 in column A sees
* whatever SL A and its pull-up gate kept.
.param vc={vddc}
Vwwl0 wwl0c 0 PWL(0 0 20n 0 20.2n {vc} 400n {vc} 400.2n 0)
Vwwl0b wwl0cb 0 PWL(0 {vc} 20n {vc} 20.2n 0 400n 0 400.2n {vc})
Vwwl1 wwl1c 0 PWL(0 0 600n 0 600.2n {vc} 820n {vc} 820.2n 0)
Vwwl1b wwl1cb 0 PWL(0 {vc} 600n {vc} 600.2n 0 820n 0 820.2n {vc})
Vhdr hdrc 0 PWL(0 0 20n 0 20.2n {vc} 400n {vc} 400.2n 0 600n 0 600.2n {vc} 820n {vc} 820.2n 0)
Vhdrb hdrcb 0 PWL(0 {vc} 20n {vc} 20.2n 0 400n 0 400.2n {vc} 600n {vc} 600.2n 0 820n 0 820.2n {vc})
Vsla slac 0 PWL(0 0 60n 0 60.2n {vc} 300n {vc} 300.2n 0)
Vslab slacb 0 PWL(0 {vc} 60n {vc} 60.2n 0 300n 0 300.2n {vc})
Vrela relac 0 PWL(0 0 610n 0 610.2n {vc} 810n {vc} 810.2n 0)
Vrelab relacb 0 PWL(0 {vc} 610n {vc} 610.2n 0 810n 0 810.2n {vc})
Vslb slbc 0 PWL(0 0 640n 0 640.2n {vc} 780n {vc} 780.2n 0)
Vslbb slbcb 0 PWL(0 {vc} 640n {vc} 640.2n 0 780n 0 780.2n {vc})
Vrelb relbc 0 PWL(0 0 30n 0 30.2n {vc} 390n {vc} 390.2n 0)
Vrelbb relbcb 0 PWL(0 {vc} 30n {vc} 30.2n 0 390n 0 390.2n {vc})
Rwwl0 wwl0c wwl0in 1k
Rwwl0b wwl0cb wwl0inb 1k
Rwwl1 wwl1c wwl1in 1k
Rwwl1b wwl1cb wwl1inb 1k
Rhdr hdrc hdrin 1k
Rhdrb hdrcb hdrinb 1k
Rsla slac slain 1k
Rslab slacb slainb 1k
Rrela relac relain 1k
Rrelab relacb relainb 1k
Rslb slbc slbin 1k
Rslbb slbcb slbinb 1k
Rrelb relbc relbin 1k
Rrelbb relbcb relbinb 1k

* power-on detector and shifters
Xpor vddc pgmok pgmokb vdd 0 squef_por
Xlswwl0 wwl0in wwl0inb pgmok pgmokb wwlen0 wwlenb0 vdd 0 squef_ls
Xlswwl1 wwl1in wwl1inb pgmok pgmokb wwlen1 wwlenb1 vdd 0 squef_ls
Xlshdr hdrin hdrinb pgmok pgmokb hdren hdrenb vdd 0 squef_ls
Xlssla slain slainb pgmok pgmokb slena slenba vdd 0 squef_ls
Xlsrela relain relainb pgmok pgmokb slrela slrelba vdd 0 squef_ls
Xlsslb slbin slbinb pgmok pgmokb slenb slenbb vdd 0 squef_ls
Xlsrelb relbin relbinb pgmok pgmokb slrelb slrelbb vdd 0 squef_ls

* program header and its gate buffer, as placed in the array
XMH1 hgb hdrenb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as in the array
XMH2 hgb hdrenb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMH3 hg hgb vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMH4 hg hgb 0 0 sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMH vpgm hg vdd vdd sg13_hv_pmos w=1360u l=0.4u ng=136 as=261.3p ad=258.4p ps=1432.26u pd=1411.68u ; as in the array

* word-line sense, as placed in the array, rows 2 and 3 held low
XMW1 wla1 wwl0 vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMW2 wla2 wwl1 wla1 vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMW3 wla3 0 wla2 vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMW4 wloff 0 wla3 vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMW5 wloff wwl0 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMW6 wloff wwl1 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMW9 wlany wloff vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMW10 wlany wloff 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array

* release of each SL driver, SLREL or any WWL up, as placed in the array
XMRAA raa slrela vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRAB relba wlany raa vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRAC relba slrela 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMRAD relba wlany 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMRAE rela relba vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRAF rela relba 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array
XMRBA rab slrelb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRBB relbb wlany rab vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRBC relbb slrelb 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMRBD relbb wlany 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as in the array
XMRBE relb relbb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as in the array
XMRBF relb relbb 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as in the array

* source-line drivers of columns A and B, with straps to the farthest cell; the loads stay off
Xsldrva slena slenba rela relba vdd sla vpgm vdd 0 squef_sldrv
XRstrapa sla slafar Rparasitic R=3
Xsldrvb slenb slenbb relb relbb vdd slb vpgm vdd 0 squef_sldrv
XRstrapb slb slbfar Rparasitic R=3

* row drivers of rows 0 and 1, read word lines off
Xrow0 0 vdd wwlen0 wwlenb0 rwl0 wwl0 vdd 0 squef_rowdrv
XRwwl0 wwl0 wwl0far Rparasitic R=30
Cwwl0 wwl0far 0 3p ; program gates of the other six columns
Xrow1 0 vdd wwlen1 wwlenb1 rwl1 wwl1 vdd 0 squef_rowdrv
XRwwl1 wwl1 wwl1far Rparasitic R=30
Cwwl1 wwl1far 0 3p ; program gates of the other six columns

* array ground return
XRvss vssarr 0 Rparasitic R=3

* column A: row 0 programmed and blowing to 1 MOhm, rows 1 to 3 intact
Vsel slafar ftsel 0
Xfsel ftsel ftbit0 squef_fuse r=100 rblow=1Meg
Xbit0 ftbit0 bla rwl0 wwl0far vssarr squef_bit
Vun1 slafar ft1 0
Xf1 ft1 ftbit1 squef_fuse r=100 rblow=100
Xbit1 ftbit1 bla rwl1 wwl1far vssarr squef_bit
Vun2 slafar ft2 0
Xf2 ft2 ftbit2 squef_fuse r=100 rblow=100
Xbit2 ftbit2 bla 0 0 vssarr squef_bit
Vun3 slafar ft3 0
Xf3 ft3 ftbit3 squef_fuse r=100 rblow=100
Xbit3 ftbit3 bla 0 0 vssarr squef_bit

* column B: row 0 released in the first program, row 1 programmed in the second, both intact
* Its SL driver returns to VSS outside the array, so a held SL would draw current from the
* selected cell's ground drop.
Vrow0 slbfar ftrow0 0
Xfrow0 ftrow0 ftbitrow0 squef_fuse r=100 rblow=100
Xbitrow0 ftbitrow0 blb rwl0 wwl0far vssarr squef_bit
Vrow1 slbfar ftrow1 0
Xfrow1 ftrow1 ftbitrow1 squef_fuse r=100 rblow=100
Xbitrow1 ftbitrow1 blb rwl1 wwl1far vssarr squef_bit

* bit lines held low by their precharge
XRbla bla 0 Rparasitic R=100
XRblb blb 0 Rparasitic R=100

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vpgm sla slafar ftsel ftbit0 xbit0.n vsel#branch vun1#branch vun2#branch vun3#branch vrow0#branch vrow1#branch
echo "prog_loop: running 860 ns"
tran 0.05n 860n

* selected fuse current, before the fuse blows
meas tran isel avg vsel#branch from=110n to=160n
let prog_isel_ma = isel*1000
echo "prog_isel_ma = $&prog_isel_ma"

* switches and wiring, the loop less fuse and strip
let vfuse = v(ftsel)-v(xbit0.n)
meas tran vfusem avg vfuse from=110n to=160n
let vsup = v(vdd)[0]
let prog_rswitch_ohm = (vsup-vfusem)/isel
let prog_rfuse_ohm = vfusem/isel
echo "prog_rswitch_ohm = $&prog_rswitch_ohm"
echo "prog_rfuse_ohm = $&prog_rfuse_ohm"
meas tran vpgmm avg v(vpgm) from=110n to=160n
let prog_rheader_ohm = (vsup-vpgmm)/isel
echo "prog_rheader_ohm = $&prog_rheader_ohm"

* unselected cells of the first program, settled and peak
* The peak comes from the SL and WWL edges charging each unselected cell, not from a program current.
let iun = max(max(abs(vun1#branch), abs(vun2#branch)), max(abs(vun3#branch), abs(vrow0#branch)))
meas tran iunavg avg iun from=110n to=160n
meas tran iunmax max iun from=0 to=590n
let prog_iunsel_na = iunavg*1e9
let prog_iunsel_peak_ua = iunmax*1e6
echo "prog_iunsel_na = $&prog_iunsel_na"
echo "prog_iunsel_peak_ua = $&prog_iunsel_peak_ua"

* SL rise, core edge to 90 percent of the settled loop current
let i90 = 0.9*isel
meas tran tslon when vsel#branch=$&i90 rise=1
let prog_sl_on_ns = (tslon-60.1n)*1e9
echo "prog_sl_on_ns = $&prog_sl_on_ns"

* blown fuse, SL A left behind it, and the intact fuse of row 1 in the next program
meas tran iopen find vsel#branch at=295n
let prog_blown_ua = abs(iopen)*1e6
echo "prog_blown_ua = $&prog_blown_ua"
meas tran prog_blown_sl_v find v(sla) at=590n
let inext = abs(vun1#branch)
meas tran inextmax max inext from=590n to=860n
let prog_blown_next_ua = inextmax*1e6
echo "prog_blown_next_ua = $&prog_blown_next_ua"
.endc
.end
