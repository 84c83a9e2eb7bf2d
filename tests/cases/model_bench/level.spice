.subckt level A B
Xleaf A B leaf
Xinv A B inv
.ends
