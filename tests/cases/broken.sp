deliberately broken deck: R1 names a node count that ngspice refuses
V1 a 0 dc 1
R1 a
.tran 10p 1n
.end
