prbs7 source with a high window before the data
* ===========================================================================
* prbs_window.sp  PRBS7 source with the high window of the link bench
* ===========================================================================

.include ../../benches/prbs.sp

xsource  data  prbs7  start=2u unit=5n high=1.2 window_start=1.1u window_end=2u
rload    data  0      1Meg

.tran 20p 2.16u 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata prbs_window_waves.txt v(data)
.endc

.end
