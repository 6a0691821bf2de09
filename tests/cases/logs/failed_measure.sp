* failed meas
V1 a 0 sin(0 1 250meg)
R1 a 0 1k
.tran 10p 4n
.meas tran tx when v(a)=2 rise=1
.control
run
meas tran ty when v(a)=3 rise=1
.endc
.end
