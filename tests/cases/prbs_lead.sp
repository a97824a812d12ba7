prbs7 source high from time zero until the data
* ===========================================================================
* prbs_lead.sp  PRBS7 source of the link bench, high until the data
* ===========================================================================

.include ../../benches/prbs.sp

xsource  data  prbs7  start=20n unit=5n high=1.2 window_start=0 window_end=20n
rload    data  0      1Meg

.tran 20p 185n 0 20p

.control
set wr_singlescale
set wr_vecnames
op
print v(data) > prbs_lead_op.txt
run
wrdata prbs_lead_waves.txt v(data)
.endc

.end
