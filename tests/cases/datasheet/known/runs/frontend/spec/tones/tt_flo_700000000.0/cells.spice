* The cells of bench tones
* lna, extracted by the project
* lna
.subckt lna rfp rfn
.ends lna
