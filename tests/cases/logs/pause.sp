* planned stops
V1 a 0 sin(0 0.35 250meg)
R1 a b 1k
C1 b 0 1p
.tran 10p 40n
.control
stop when time > 10n
run
let n = 0
while n < 5
  let tnow = time[length(time)-1]
  if tnow < 40n - 1p
    echo pause
  end
  if tnow > 25n
    break
  end
  let tcheck = tnow + 8n
  delete all
  stop when time > $&tcheck
  resume
  let n = n + 1
end
.endc
.end
