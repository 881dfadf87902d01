* replay known answer: VOUT - VCM = 0.6 V times scale
.param scale=1 tramp=1u
V1 top 0 {2*scale}
R1 top vout 2k
R2 vout 0 3k
V2 vcm 0 {0.6*scale}
.end
