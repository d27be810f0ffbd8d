* The cells of bench term
* rx_term
.subckt rx_term inp inn vcm vss
.ends rx_term
