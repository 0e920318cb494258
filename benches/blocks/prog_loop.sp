SQUEF program loop of one column

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* core-side enables through the core's output resistance
* WWL and the header go on at 20 ns, the other column is released at 30 ns, SL goes on at 60 ns,
* and all go off again in reverse order from 200 ns.
Vwwl wwlc 0 PWL(0 0 20n 0 20.2n {vddc} 240n {vddc} 240.2n 0)
Vwwlb wwlcb 0 PWL(0 {vddc} 20n {vddc} 20.2n 0 240n 0 240.2n {vddc})
Vsl slc 0 PWL(0 0 60n 0 60.2n {vddc} 200n {vddc} 200.2n 0)
Vslb slcb 0 PWL(0 {vddc} 60n {vddc} 60.2n 0 200n 0 200.2n {vddc})
Rwwl wwlc wwlin 1k
Rwwlb wwlcb wwlinb 1k
Rhdr wwlc hdrin 1k
Rhdrb wwlcb hdrinb 1k
Rsl slc slin 1k
Rslb slcb slinb 1k
Vrel relc 0 PWL(0 0 30n 0 30.2n {vddc} 230n {vddc} 230.2n 0)
Vrelb relcb 0 PWL(0 {vddc} 30n {vddc} 30.2n 0 230n 0 230.2n {vddc})
Rrel relc relin 1k
Rrelb relcb relinb 1k

* power-on detector and shifters
Xpor vddc pgmok vdd 0 squef_por
Xlswwl wwlin wwlinb pgmok wwlen wwlenb vdd 0 squef_ls
Xlshdr hdrin hdrinb pgmok hdren hdrenb vdd 0 squef_ls
Xlssl slin slinb pgmok slen slenb vdd 0 squef_ls
Xlsrel relin relinb pgmok slrel slrelb vdd 0 squef_ls

* program header and its gate buffer, as placed in the array
XMH1 hgb hdrenb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the second stage only
XMH2 hgb hdrenb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off in standby, kept small
XMH3 hg hgb vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; turns the header off in a few ns
XMH4 hg hgb 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, so VPGM steps up over a few ns
XMH vpgm hg vdd vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=155p ad=152p ps=851u pd=830.4u ; 9 Ohm at ss 3.6 V 125 C for 22 mA

* source-line driver of the column, never released here
Xsldrv slen slenb 0 vdd sl vpgm vdd 0 squef_sldrv

* row driver of the selected row, read word line off
Xrow 0 vdd wwlen wwlenb rwl wwl vdd 0 squef_rowdrv
XRwwl wwl wwlfar Rparasitic R=30
Cwwl wwlfar 0 3p ; program gates of the other seven columns

* strap to the farthest cell and the array ground return
XRstrap sl slfar Rparasitic R=3
XRvss vssarr 0 Rparasitic R=3

* selected cell, intact fuse that does not blow
Vsel slfar ftsel 0
Xfsel ftsel ftbit0 squef_fuse r=100 rblow=100
Xbit0 ftbit0 bl rwl wwlfar vssarr squef_bit

* unselected cells of the same column
Vun1 slfar ft1 0
Xf1 ft1 ftbit1 squef_fuse r=100 rblow=100
Xbit1 ftbit1 bl 0 0 vssarr squef_bit
Vun2 slfar ft2 0
Xf2 ft2 ftbit2 squef_fuse r=100 rblow=100
Xbit2 ftbit2 bl 0 0 vssarr squef_bit
Vun3 slfar ft3 0
Xf3 ft3 ftbit3 squef_fuse r=100 rblow=100
Xbit3 ftbit3 bl 0 0 vssarr squef_bit

* a cell of the selected row on a released column
* Its SL driver returns to VSS outside the array, so a held SL would draw current from the
* selected cell's ground drop.
Xsldrvrel 0 vdd slrel slrelb slb vpgm vdd 0 squef_sldrv
XRstrapb slb slbfar Rparasitic R=3
Vrow1 slbfar ftrow 0
Xfrow ftrow ftbitrow squef_fuse r=100 rblow=100
Xbitrow ftbitrow blb rwl wwlfar vssarr squef_bit
XRblb blb 0 Rparasitic R=100

* bit line held low by its precharge
XRbl bl 0 Rparasitic R=100

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vpgm sl ftsel ftbit0 xbit0.n wwlfar vsel#branch vun1#branch vun2#branch vun3#branch vrow1#branch
echo "prog_loop: running 260 ns"
tran 0.05n 260n

* selected fuse current
meas tran isel avg vsel#branch from=150n to=190n
let prog_isel_ma = isel*1000
echo "prog_isel_ma = $&prog_isel_ma"

* switches and wiring, the loop less fuse and strip
let vfuse = v(ftsel)-v(xbit0.n)
meas tran vfusem avg vfuse from=150n to=190n
let vsup = v(vdd)[0]
let prog_rswitch_ohm = (vsup-vfusem)/isel
let prog_rfuse_ohm = vfusem/isel
echo "prog_rswitch_ohm = $&prog_rswitch_ohm"
echo "prog_rfuse_ohm = $&prog_rfuse_ohm"
meas tran vpgmm avg v(vpgm) from=150n to=190n
let prog_rheader_ohm = (vsup-vpgmm)/isel
echo "prog_rheader_ohm = $&prog_rheader_ohm"

* unselected cells of the column and of the row, settled and peak
* The peak comes from the SL and WWL edges charging each unselected cell, not from a program current.
let iun = max(max(abs(vun1#branch), abs(vun2#branch)), max(abs(vun3#branch), abs(vrow1#branch)))
meas tran iunavg avg iun from=150n to=190n
meas tran iunmax max iun from=0 to=260n
let prog_iunsel_na = iunavg*1e9
let prog_iunsel_peak_ua = iunmax*1e6
echo "prog_iunsel_na = $&prog_iunsel_na"
echo "prog_iunsel_peak_ua = $&prog_iunsel_peak_ua"

* SL rise, core edge to 90 percent of the settled loop current
let i90 = 0.9*isel
meas tran tslon when vsel#branch=$&i90 rise=1
let prog_sl_on_ns = (tslon-60.1n)*1e9
echo "prog_sl_on_ns = $&prog_sl_on_ns"
.endc
.end
