* The cells of bench doubler
* bias
.subckt bias vdd vss
.ends bias
