SQUEF fuse blow model

* Each source idles at 0.2 V so that the resistance can be read before and after its pulse.
.param rsource=100

* 25 mA for 150 ns
Vlong slong 0 PWL(0 0.2 100n 0.2 102n 5.0 252n 5.0 254n 0.2)
Rlong slong along {rsource}
Xlong along blong squef_fuse r=100 rblow=5000
XRlong blong 0 0 rsil w=0.5u l=1.5u

* 25 mA for 60 ns, twice
Vpair spair 0 PWL(0 0.2 100n 0.2 102n 5.0 162n 5.0 164n 0.2 264n 0.2 266n 5.0 326n 5.0 328n 0.2)
Rpair spair apair {rsource}
Xpair apair bpair squef_fuse r=100 rblow=5000
XRpair bpair 0 0 rsil w=0.5u l=1.5u

* 15 mA for 300 ns
Vlow slow 0 PWL(0 0.2 100n 0.2 102n 3.0 402n 3.0 404n 0.2)
Rlow slow alow {rsource}
Xlow alow blow squef_fuse r=100 rblow=5000
XRlow blow 0 0 rsil w=0.5u l=1.5u

.control
set num_threads=1
option method=gear reltol=1e-4
save slong along spair apair slow alow
echo "fuse_blow: running 500 ns"
tran 0.2n 500n

* resistance of each fuse with its strip
let rsource = 100
let rlong = v(along)/((v(slong)-v(along))/rsource)
let rpair = v(apair)/((v(spair)-v(apair))/rsource)
let rlow = v(alow)/((v(slow)-v(alow))/rsource)
let ilong = (v(slong)-v(along))/rsource
meas tran fuse_r_intact_ohm find rlong at=50n
meas tran fuse_r_pulse_ohm find rlong at=150n
meas tran ipulse find ilong at=150n
meas tran fuse_r_long_ohm find rlong at=480n
meas tran fuse_r_pair_ohm find rpair at=480n
meas tran fuse_r_low_ohm find rlow at=480n
meas tran tblow when rlong=1000 rise=1

* report
let fuse_i_pulse_ma = ipulse*1000
let fuse_t_blow_ns = (tblow-102n)*1e9
echo "fuse_i_pulse_ma = $&fuse_i_pulse_ma"
echo "fuse_t_blow_ns = $&fuse_t_blow_ns"
.endc
.end
