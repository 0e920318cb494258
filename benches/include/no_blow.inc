* Fuses that never blow: each blown state equals its state
.param blow_r0c0={fuse_r0c0} blow_r0c1={fuse_r0c1} blow_r0c2={fuse_r0c2} blow_r0c3={fuse_r0c3} blow_r0c4={fuse_r0c4} blow_r0c5={fuse_r0c5} blow_r0c6={fuse_r0c6} blow_r0c7={fuse_r0c7}
.param blow_r1c0={fuse_r1c0} blow_r1c1={fuse_r1c1} blow_r1c2={fuse_r1c2} blow_r1c3={fuse_r1c3} blow_r1c4={fuse_r1c4} blow_r1c5={fuse_r1c5} blow_r1c6={fuse_r1c6} blow_r1c7={fuse_r1c7}
.param blow_r2c0={fuse_r2c0} blow_r2c1={fuse_r2c1} blow_r2c2={fuse_r2c2} blow_r2c3={fuse_r2c3} blow_r2c4={fuse_r2c4} blow_r2c5={fuse_r2c5} blow_r2c6={fuse_r2c6} blow_r2c7={fuse_r2c7}
.param blow_r3c0={fuse_r3c0} blow_r3c1={fuse_r3c1} blow_r3c2={fuse_r3c2} blow_r3c3={fuse_r3c3} blow_r3c4={fuse_r3c4} blow_r3c5={fuse_r3c5} blow_r3c6={fuse_r3c6} blow_r3c7={fuse_r3c7}
