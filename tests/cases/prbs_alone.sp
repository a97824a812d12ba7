prbs7 source alone
* ===========================================================================
* prbs_alone.sp  PRBS7 source of the link bench, alone
* ===========================================================================

.include ../../benches/prbs.sp

xsource  data  prbs7  start=2u unit=5n high=1.2
rload    data  0      1Meg

.tran 20p 2.16u 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata prbs_waves.txt v(data)
.endc

.end
