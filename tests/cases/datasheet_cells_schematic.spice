* The cells of bench loop
* couvra_mdac
.subckt couvra_mdac vip vin
.ends couvra_mdac
