SQUEF read path of one cell

* supply
Vdd vdd 0 {vdd}

* row driver with RWL on and WWL off
Xrow vdd 0 0 vdd rwl wwl vdd 0 squef_rowdrv

* cell at the read threshold, 1.6 kOhm
* The bit-line load is eight 1 kOhm rppd units drawn as one strip, and the header is off.
XRload vdd bl 0 rppd w=1u l=30.7u
Xsldrv 0 vdd 0 vdd 0 sl vpgm vdd 0 squef_sldrv
XRvpgm vpgm 0 Rparasitic R=1e6
XRstrap sl slfar Rparasitic R=3
Vsense ftop slfar 0
Xfuse ftop ft squef_fuse r=1600 rblow=1600
Xbit ft bl rwl wwl 0 squef_bit

* cell at the verify limit, 9 kOhm, on a second column
XRload9k vdd bl9k 0 rppd w=1u l=30.7u
Xsldrv9k 0 vdd 0 vdd 0 sl9k vpgm9k vdd 0 squef_sldrv
XRvpgm9k vpgm9k 0 Rparasitic R=1e6
XRstrap9k sl9k slfar9k Rparasitic R=3
Vsense9k ftop9k slfar9k 0
Xfuse9k ftop9k ft9k squef_fuse r=9000 rblow=9000
Xbit9k ft9k bl9k rwl wwl 0 squef_bit

.control
set num_threads=1
echo "fuse_read: operating point"
op

* read path, read NMOS plus SL pull-down
let fuse_rpath_ohm = (v(bl)-v(xbit.n)+v(sl))/vsense#branch
let fuse_iread_ua = vsense#branch*1e6
let fuse_vsource_v = v(xbit.n)
let fuse_rpath9k_ohm = (v(bl9k)-v(xbit9k.n)+v(sl9k))/vsense9k#branch
let fuse_vbl9k_v = v(bl9k)
echo "fuse_rpath_ohm = $&fuse_rpath_ohm"
echo "fuse_iread_ua = $&fuse_iread_ua"
echo "fuse_vsource_v = $&fuse_vsource_v"
echo "fuse_rpath9k_ohm = $&fuse_rpath9k_ohm"
echo "fuse_vbl9k_v = $&fuse_vbl9k_v"
.endc
.end
