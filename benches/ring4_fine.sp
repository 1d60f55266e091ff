Four stages in a ring at half the step

.include $ROOT/benches/ring4_core.spi

.control
set num_threads=1
option interp
option reltol=1e-5
tran 0.25n 6u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata ring4.txt v(a4p) v(a4n) v(a1p) v(a1n)
meas tran vbias_v avg v(vbias) from=4u to=6u
meas tran top_v max v(a4p) from=4u to=6u
meas tran bottom_v min v(a4p) from=4u to=6u
meas tran tail_source_v avg v(t1) from=4u to=6u
quit
.endc
.end
