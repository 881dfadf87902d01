* replay case that is still moving at 20 us: RC of 20 us charging to 1 V
.param scale=1 tramp=1u
V1 top 0 {scale}
R1 top vout 10k
C1 vout 0 2n
V2 vcm 0 0
.end
