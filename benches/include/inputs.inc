* Command inputs, each from its source through 100 Ohm
rrstn rstn_source rstn 100
rrd rd_source rd 100
rpgm pgm_source pgm 100
rtm_en tm_en_source tm_en 100
ra0 a0_source a0 100
ra1 a1_source a1 100
ra2 a2_source a2 100
ra3 a3_source a3 100
ra4 a4_source a4 100
rdin din_source din 100
