SQUEF drawn column bench, columns 1 to 7

* Rows 0 and 1 of the drawn column are read at the read tap, rows 2 and 3 at the verify tap. Each
* read keeps the sequencer's phases, but reads follow each other after 60 ns instead of 100 ns,
* since the idle clocks between them change nothing in the column and cost run time.

* Go straight to gmin stepping for the operating point, as the block benches do, since a plain
* Newton pass can overflow the fuse model's timer. Loosen abstol and vntol tenfold, because at fs,
* -40 C and 2.7 V the run stopped with 'timestep too small' on PCG a few ns after SAEN rose. With
* the latch nets on the lowest tracks, tt and ff at -40 C and 3.3 V stopped the same way, and every
* point finished with a 1 GOhm node shunt instead of the common 1 TOhm (a few nA a node) and reltol
* halved to 5e-4.
.option noopiter abstol=1e-11 vntol=1e-5 rshunt=1e9 reltol=5e-4
.include ../ip/squef_sff.sp
.include ../ip/squef_bit.sp
.include ../ip/squef_fuse.sp
.include ../ip/squef_vref.sp
.param tread=60n t0=10n

* Drawn column 1 to 7 with a schematic reference: 5 kOhm, 100 Ohm, 9 kOhm and 3 kOhm in rows 0 to 3, SL through the SL driver's
* pull-down and the strap, the array ground through its rail estimate
xdut ft0 ft1 ft2 ft3 rwl0 rwl1 rwl2 rwl3 wwl0 wwl1 wwl2 wwl3 vref pcg loadb saen q dout vdd vddc 0 vssb squef_col
xvref loadb pcg vsel vselb vref vdd 0 squef_vref
xf0 sl0 ft0 squef_fuse r=5k
xf1 sl1 ft1 squef_fuse r=100
xf2 sl2 ft2 squef_fuse r=9k
xf3 sl3 ft3 squef_fuse r=3k
xstrap0 sld sl0 Rparasitic r=0.75
xstrap1 sl0 sl1 Rparasitic r=0.75
xstrap2 sl1 sl2 Rparasitic r=0.75
xstrap3 sl2 sl3 Rparasitic r=0.75
xsl sld vdd 0 0 sg13_hv_nmos w=48u l=0.45u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xvssb 0 vssb Rparasitic r=0.375
xdq dq dout vddc 0 sg13g2_buf_1

.include include/column_rig.inc
.end
