.param sink_w=5 sink_l=5 sink_lseg=33.4
.param tail_w=10 tail_l=7.5 tail_lseg=19.8
