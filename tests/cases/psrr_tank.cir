tank and high pass that write psrr_tank.wrdata for the supply rejection readings
vdda vdda 0 dc 0 ac 1
c3 vdda vbg 159.155p
r3 vbg 0 1k
r1 vdda vref 99k
r2 vref 0 1k
l1 vref 0 1m
c1 vref 0 40n
.ac dec 20 1 10meg
.control
set num_threads=1
set numdgt=12
run
wrdata psrr_tank.wrdata vdb(vbg) vdb(vref)
.endc
.end
