* program pins of N = 32 + P, from .param n

.param pval = {n - 32}
.param b4 = {floor(pval / 16)}
.param b3 = {floor(pval / 8) - 2 * floor(pval / 16)}
.param b2 = {floor(pval / 4) - 2 * floor(pval / 8)}
.param b1 = {floor(pval / 2) - 2 * floor(pval / 4)}
.param b0 = {pval - 2 * floor(pval / 2)}

vp4 p4src 0 {b4 * vdd}
vp3 p3src 0 {b3 * vdd}
vp2 p2src 0 {b2 * vdd}
vp1 p1src 0 {b1 * vdd}
vp0 p0src 0 {b0 * vdd}
rp4 p4src p4 1k
rp3 p3src p3 1k
rp2 p2src p2 1k
rp1 p1src p1 1k
rp0 p0src p0 1k
