* read static noise margin, bitcell butterfly in the read condition
.lib cornerMOSlv.lib mos_tt
.include ../circuits/bitcell.sp
.param vdd=1.2

* read condition
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* q forced in x1, qb forced in x2
x1 bl blb wl vdd 0 bitcell
x2 bl blb wl vdd 0 bitcell
vsweep sweep 0 0
vforce_q x1.q sweep 0
vforce_qb x2.qb sweep 0

.save v(x1.qb) v(x2.q)
.dc vsweep 0 {vdd} 1m

.control
run
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(x1.qb) v(x2.q)
.endc
.end
