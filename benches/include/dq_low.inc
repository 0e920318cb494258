* DQ held low at the sequencer
* A read never loads PD, so the sequencer's DQ inputs are held low and DOUT drives only its gate
* load. DOUT edges seen through the co-simulation's input bridge during the flip-flops' regeneration
* stopped some mismatch samples with 'timestep too small'.
rdq0 seq_dq0 0 1
rdq1 seq_dq1 0 1
rdq2 seq_dq2 0 1
rdq3 seq_dq3 0 1
rdq4 seq_dq4 0 1
rdq5 seq_dq5 0 1
rdq6 seq_dq6 0 1
rdq7 seq_dq7 0 1
