SQUEF level shifter with its neighbours

.include ../../ip/squef_rowdrv.sp

* supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vddc}

* sequencer output and the core-side complement, as in the macro
Vdata data 0 PWL(0 0 5n 0 5.1n {vddc} 35n {vddc} 35.1n 0 65n 0 65.1n {vddc})
xbuf in data vddc 0 sg13g2_buf_2
cwire in 0 15f
xinv inb in vddc 0 sg13g2_inv_1

* OK from the power-on detector's output stage, low from 95 ns to 125 ns with IN high
Vok ok 0 PWL(0 {vdd} 95n {vdd} 95.5n 0 125n 0 125.5n {vdd})
Vokb okb 0 PWL(0 0 95n 0 95.5n {vdd} 125n {vdd} 125.5n 0)

* shifter into the WWL inputs of a row driver, RWL held off
xdut in inb ok okb out outb vdd 0 squef_ls
xrow 0 vdd out outb rwl wwl vdd 0 squef_rowdrv
cwwl wwl 0 0.5p
crwl rwl 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vddc in out outb wwl
echo "ls_own: running 150 ns"
tran 50p 150n

* delay from IN to each output, both edges
let vsup = v(vdd)[0]
let vmidc = v(vddc)[0]/2
let vmid = vsup/2
meas tran out_rise trig v(in) val=$&vmidc rise=1 targ v(out) val=$&vmid rise=1
meas tran out_fall trig v(in) val=$&vmidc fall=1 targ v(out) val=$&vmid fall=1
meas tran outb_fall trig v(in) val=$&vmidc rise=1 targ v(outb) val=$&vmid fall=1
meas tran outb_rise trig v(in) val=$&vmidc fall=1 targ v(outb) val=$&vmid rise=1
let tpd_ns = max(max(out_rise, out_fall), max(outb_fall, outb_rise))*1e9
echo "tpd_ns = $&tpd_ns"

* OK low with IN high must force OUT low and OUTB high, and WWL off
meas tran outlow find v(out) at=120n
meas tran outbhigh find v(outb) at=120n
meas tran wwllow find v(wwl) at=120n
meas tran outback find v(out) at=148n
let forced = (outlow lt 0.1*vsup) and (outbhigh gt 0.9*vsup) and (wwllow lt 0.1*vsup) and (outback gt 0.9*vsup)
echo "forced = $&forced"
.endc
.end
