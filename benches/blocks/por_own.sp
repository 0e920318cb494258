SQUEF drawn power-on detector against the level shifters

.include ../../ip/squef_ls.sp

* supplies
* VDD is at the corner. VDDC ramps from 0 V to 1.32 V in 100 us, slowly enough that the detector's
* weak load follows within a few mV.
Vdd vdd 0 {vdd}
Vddc vddc 0 PWL(0 0 5u 0 105u 1.32)

* detector and the shifters it forces
* Two program shifters start set and must stay forced off until the release. The other 34 OK
* inputs and 36 forcing gates of the macro are capacitors of their gate area.
Xpor vddc pgmok pgmokb vdd 0 squef_por
Cok pgmok 0 0.22p
Cokb pgmokb 0 0.05p
Rfin1 0 fin1 1k
Rfinb1 vddc finb1 1k
Xforced1 fin1 finb1 pgmok pgmokb fout1 foutb1 vdd 0 squef_ls
Rfin2 0 fin2 1k
Rfinb2 vddc finb2 1k
Xforced2 fin2 finb2 pgmok pgmokb fout2 foutb2 vdd 0 squef_ls
.ic v(xforced1.x)={vdd} v(xforced1.xb)=0 v(xforced2.x)={vdd} v(xforced2.xb)=0

* free shifters, each started on the side opposite to its input
* The VDDC at which a shifter's input pair takes its latch over is the least core supply at which
* the shifter can set the state it is asked for.
Rdin1 0 din1 1k
Rdinb1 vddc dinb1 1k
Xfree1 din1 dinb1 vdd 0 dout1 doutb1 vdd 0 squef_ls
Rdin2 0 din2 1k
Rdinb2 vddc dinb2 1k
Xfree2 din2 dinb2 vdd 0 dout2 doutb2 vdd 0 squef_ls
Rdin3 vddc din3 1k
Rdinb3 0 dinb3 1k
Xfree3 din3 dinb3 vdd 0 dout3 doutb3 vdd 0 squef_ls
Rdin4 vddc din4 1k
Rdinb4 0 dinb4 1k
Xfree4 din4 dinb4 vdd 0 dout4 doutb4 vdd 0 squef_ls
.ic v(xfree1.x)={vdd} v(xfree1.xb)=0 v(xfree2.x)={vdd} v(xfree2.xb)=0
.ic v(xfree3.x)=0 v(xfree3.xb)={vdd} v(xfree4.x)=0 v(xfree4.xb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
* Steps of at most 100 ns, as in the mismatch bench, where 200 ns steps stopped one sample with
* 'timestep too small' as the detector's Schmitt trigger threw over. The run stops at 92 us, with
* VDDC at 1.15 V, past every release, as the mismatch bench's does.
save vdd vddc pgmok fout1 fout2 dout1 dout2 dout3 dout4
echo "por_own: running the VDDC ramp"
tran 20n 92u 0 100n

* release level of the detector
let vsup = v(vdd)[0]
let vmid = vsup/2
meas tran trelease when v(pgmok)=$&vmid rise=1
meas tran release_v find v(vddc) at=trelease

* forced shifters held off up to the release
meas tran forcedhigh max v(fout1) from=1u to=trelease
meas tran forcedhigh2 max v(fout2) from=1u to=trelease
let forced_ok = (forcedhigh lt 0.1*vsup) and (forcedhigh2 lt 0.1*vsup)
echo "forced_ok = $&forced_ok"

* level at which each free shifter takes its input
meas tran tflip1 when v(dout1)=$&vmid fall=1
meas tran tflip2 when v(dout2)=$&vmid fall=1
meas tran tflip3 when v(dout3)=$&vmid rise=1
meas tran tflip4 when v(dout4)=$&vmid rise=1
meas tran vflip1 find v(vddc) at=tflip1
meas tran vflip2 find v(vddc) at=tflip2
meas tran vflip3 find v(vddc) at=tflip3
meas tran vflip4 find v(vddc) at=tflip4
let take12 = vflip1*(vflip1 ge vflip2) + vflip2*(vflip1 lt vflip2)
let take34 = vflip3*(vflip3 ge vflip4) + vflip4*(vflip3 lt vflip4)
let take_v = take12*(take12 ge take34) + take34*(take12 lt take34)
echo "take_v = $&take_v"

* margin: the release must come above every shifter's take-over level and below 1.08 V, the least
* core supply of the operating range
let above = release_v-take_v
let below = 1.08-release_v
let margin_v = above*(above lt below) + below*(above ge below)
echo "margin_v = $&margin_v"
.endc
.end
