* a cell opened inside another
.subckt lna outp gcp vss
.subckt unit a b
C0 a b 1f
.ends
.ends
