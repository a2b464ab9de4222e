* cells with no core
.subckt buffer A B
R1 A B 1k
.ends buffer
