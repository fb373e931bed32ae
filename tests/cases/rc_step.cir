rc step sampled for the wrdata and log readers
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.tran 0.5u 5u
.meas tran vfin find v(out) at=5u
.meas tran vlate find v(out) at=9u
.control
set num_threads=1
run
wrdata rc_step.wrdata v(in) v(out)
.endc
.end
