* The cells of bench tia_gain
* tia
.subckt tia inp inn
.ends tia
