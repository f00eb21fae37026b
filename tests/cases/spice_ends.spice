* a cell closed twice
.subckt lna outp gcp vss
C0 outp gcp 1f
.ends
.ends
