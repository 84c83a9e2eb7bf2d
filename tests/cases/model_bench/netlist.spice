* cells as signoff gives them
.subckt leaf A B
R1 A B 5k
.ends
.SUBCKT inv Y A
R1 Y A 5k
.ends
