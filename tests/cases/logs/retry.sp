* diode clamp repeated with looser tolerances
Vs a 0 pwl(0 0 1n 0 1.001n 1)
R1 a b 1
C1 b 0 1e-18
D1 b 0 dd
D2 0 b dd
.model dd d(is=1e-14 n=0.05)
.option reltol=1e-12 abstol=1e-24 vntol=1e-18 chgtol=1e-30 trtol=1 itl4=3
.control
tran 1p 2n 0 1p
let reached = time[length(time)-1]
if reached < 2n - 1p
  echo retry
  option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7 itl4=10
  tran 1p 2n 0 1p
end
.endc
.end
