* DQ seen by the sequencer
rdq0 dq0 seq_dq0 1
rdq1 dq1 seq_dq1 1
rdq2 dq2 seq_dq2 1
rdq3 dq3 seq_dq3 1
rdq4 dq4 seq_dq4 1
rdq5 dq5 seq_dq5 1
rdq6 dq6 seq_dq6 1
rdq7 dq7 seq_dq7 1
