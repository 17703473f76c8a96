* COLUMN LOADS
* The columns start at 1 V, a level where a sink and a follower can take them over. Left free,
* the operating point of the channel settled them near 0 V with the sinks off, or failed.
Ccol_pd col_pd 0 1p
Ccol_mem col_mem 0 1p
.ic v(col_pd)=1 v(col_mem)=1
