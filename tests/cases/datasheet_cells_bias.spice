* The cells of bench startup
* couvra_bias
.subckt couvra_bias vdd vss
.ends couvra_bias
