* The cells of bench function
* lna, extracted by the project
* lna
