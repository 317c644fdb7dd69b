* channel_long cut off before its .ends
.subckt channel_long a b
RA0 a n0s0 0.18
LA0 n0s0 n1 1.6e-09
