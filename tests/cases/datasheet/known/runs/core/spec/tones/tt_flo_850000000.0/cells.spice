* The cells of bench tones
* lna, extracted by the project
.subckt lna rfp rfn
.ends lna
