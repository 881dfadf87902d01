* settle case: RC charging 1 V through 1k into 1n, two saved points
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1n
.control
tran 1u 5u 4u 1u uic
set filetype=ascii
write settle_case.ascii
.endc
.end
