* COLUMN LOADS
* The columns start discharged, as after a long sleep, when the off sinks have leaked them to ground.
* That is the largest swing that a read's turn-on can see: a column that starts at its last reference
* level moves by the residual at most.
Ccol_pd col_pd 0 1p
Ccol_mem col_mem 0 1p
.ic v(col_pd)=0 v(col_mem)=0
