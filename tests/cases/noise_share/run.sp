* noise share test deck
.subckt channel_core in out vss
xbias in vss bias
xcore in out vss csa_core
xflip1 out in vss sg13g2_inv_2
.ends channel_core
xdut in out 0 channel_core
xstrip in 0 strip
rth in 0 1k
