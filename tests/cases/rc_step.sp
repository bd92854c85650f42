rc step for the stepped session: 1 kohm into 1 pF, tau 1 ns
V1 a 0 dc 1
R1 a b 1k
C1 b 0 1p
.ic v(b)=0
.tran 10p 20n uic
.end
