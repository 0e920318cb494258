SQUEF level shifter with its row driver

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* core-side data and OK, each through a source resistance
Vdata data 0 PWL(0 0 10n 0 10.2n {vddc} 60n {vddc} 60.2n 0 110n 0 110.2n {vddc})
Vdatab datab 0 PWL(0 {vddc} 10n {vddc} 10.2n 0 60n 0 60.2n {vddc} 110n {vddc} 110.2n 0)
Rdata data in 1k
Rdatab datab inb 1k
Vok okdrive 0 PWL(0 {vdd} 150n {vdd} 150.5n 0 200n 0 200.5n {vdd})
Rok okdrive ok 2k
Vokb okbdrive 0 PWL(0 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0)
Rokb okbdrive okb 2k

* program-row shifter under OK, read-row shifter with OK tied high
Xwwl in inb ok okb wwlen wwlenb vdd 0 squef_ls
Xrwl in inb vdd 0 rwlen rwlenb vdd 0 squef_ls

* row driver
Xrow rwlen rwlenb wwlen wwlenb rwl wwl vdd 0 squef_rowdrv

* row wiring, 8 cells at about 20 um pitch
XRwwl wwl wwlfar Rparasitic R=30
Cwwl wwlfar 0 40f
XRrwl rwl rwlfar Rparasitic R=30
Crwl rwlfar 0 40f

* row of cells, tops and bit lines at ground
Xbit0 0 0 rwlfar wwlfar 0 squef_bit
Xbit1 0 0 rwlfar wwlfar 0 squef_bit
Xbit2 0 0 rwlfar wwlfar 0 squef_bit
Xbit3 0 0 rwlfar wwlfar 0 squef_bit
Xbit4 0 0 rwlfar wwlfar 0 squef_bit
Xbit5 0 0 rwlfar wwlfar 0 squef_bit
Xbit6 0 0 rwlfar wwlfar 0 squef_bit
Xbit7 0 0 rwlfar wwlfar 0 squef_bit

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vddc in ok wwlen wwlenb rwlen rwlenb wwlfar rwlfar
echo "ls: running 250 ns"
tran 0.02n 250n

* shifter delays, IN to each output, both edges
let vsup = v(vdd)[0]
let vmidc = v(vddc)[0]/2
let vmid = vsup/2
meas tran dout_rise trig v(in) val=$&vmidc rise=1 targ v(wwlen) val=$&vmid rise=1
meas tran dout_fall trig v(in) val=$&vmidc fall=1 targ v(wwlen) val=$&vmid fall=1
meas tran doutb_fall trig v(in) val=$&vmidc rise=1 targ v(wwlenb) val=$&vmid fall=1
meas tran doutb_rise trig v(in) val=$&vmidc fall=1 targ v(wwlenb) val=$&vmid rise=1
let ls_tpd_ns = max(max(dout_rise, dout_fall), max(doutb_fall, doutb_rise))*1e9
echo "ls_tpd_ns = $&ls_tpd_ns"

* word lines at the far end, IN to 90 percent
let v90 = 0.9*vsup
meas tran twwl trig v(in) val=$&vmidc rise=1 targ v(wwlfar) val=$&v90 rise=1
meas tran trwl trig v(in) val=$&vmidc rise=1 targ v(rwlfar) val=$&v90 rise=1
let ls_wwl_rise_ns = twwl*1e9
let ls_rwl_rise_ns = trwl*1e9
echo "ls_wwl_rise_ns = $&ls_wwl_rise_ns"
echo "ls_rwl_rise_ns = $&ls_rwl_rise_ns"

* OK low with IN high must reset the program-row shifter, and OK high must restore it
meas tran outforced find v(wwlen) at=195n
meas tran outbforced find v(wwlenb) at=195n
meas tran wwlforced find v(wwlfar) at=195n
meas tran outback find v(wwlen) at=245n
meas tran rwlheld find v(rwlen) at=195n
let ls_ok_forced = (outforced lt 0.1*vsup) and (outbforced gt 0.9*vsup) and (wwlforced lt 0.1*vsup) and (rwlheld gt 0.9*vsup)
let ls_ok_released = outback gt 0.9*vsup
echo "ls_ok_forced = $&ls_ok_forced"
echo "ls_ok_released = $&ls_ok_released"
.endc
.end
