* COLUMN LOADS
Ccol_pd col_pd 0 1p
Ccol_mem col_mem 0 1p
