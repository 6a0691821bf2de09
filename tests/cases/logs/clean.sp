* clean run
V1 a 0 sin(0 0.35 250meg)
R1 a b 1k
C1 b 0 1p
.tran 10p 8n
.control
run
meas tran tcross when v(b)=0 rise=1
.endc
.end
