SQUEF power-on detector and shifter forcing

* supplies
* VDD is up from the start, VDDC rests at 0 V, ramps up at 1 V/ms, holds and ramps down again.
.param tup=20u tdown=1.5m
Vdd vdd 0 {vdd}
Vddpor vddpor 0 {vdd}
Vddc vddc 0 PWL(0 0 {tup} 0 {tup+vddc*1m} {vddc} {tdown} {vddc} {tdown+vddc*1m} 0)

* detector under test
Xpor vddc pgmok pgmokb vddpor 0 squef_por

* program-row shifter that powered up set, with its row driver
* IN is held low by the core and INB follows VDDC, both through the core's output resistance.
Rin in 0 1k
Rinb vddc inb 1k
Xls in inb pgmok pgmokb wwlen wwlenb vdd 0 squef_ls
Xrow 0 vdd wwlen wwlenb rwl wwl vdd 0 squef_rowdrv
Cwwl wwl 0 3.5p
Crwl rwl 0 0.6p
.ic v(xls.x)={vdd} v(xls.xb)=0 v(wwlen)={vdd} v(wwlenb)=0

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vddc pgmok wwlen wwlenb wwl vddpor#branch
echo "por: running the VDDC ramp"
tran 50n 2.5m 0 1u

* PGMOK with VDDC at 0 V
let vsup = v(vdd)[0]
let vmid = vsup/2
meas tran por_low_v find v(pgmok) at=15u

* release and assert levels
meas tran trelease when v(pgmok)=$&vmid rise=1
meas tran tassert when v(pgmok)=$&vmid fall=1
meas tran por_release_v find v(vddc) at=trelease
meas tran por_assert_v find v(vddc) at=tassert

* standby current with VDDC up
let ipor = -i(vddpor)
meas tran istby avg ipor from=1.42m to=1.48m
let por_istby_ua = istby*1e6
echo "por_istby_ua = $&por_istby_ua"

* shifter set at power-up, forced off by OK and kept off through the ramp
let v10 = 0.1*vsup
meas tran tforce when v(wwlen)=$&v10 fall=1
meas tran outhigh max v(wwlen) from=1u to=2.4m
meas tran outblow min v(wwlenb) from=1u to=2.4m
meas tran wwlhigh max v(wwl) from=1u to=2.4m
let ls_force_ns = tforce*1e9
let ls_forced_ok = (tforce lt trelease) and (outhigh lt 0.1*vsup) and (outblow gt 0.9*vsup) and (wwlhigh lt 0.1*vsup)
echo "ls_force_ns = $&ls_force_ns"
echo "ls_forced_ok = $&ls_forced_ok"
.endc
.end
