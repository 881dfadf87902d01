* replay garbled deck: an element with no model and missing nodes
.param scale=1 tramp=1u
V1 vout 0 {scale}
Q1 vout
.end
