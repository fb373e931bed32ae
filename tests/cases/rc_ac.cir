rc low pass sampled for the complex wrdata reader
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.ac dec 2 1k 1meg
.control
set num_threads=1
run
wrdata rc_ac.wrdata v(in) v(out)
.endc
.end
