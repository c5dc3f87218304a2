* The cells of bench adc
* couvra_mdac, extracted by the project
* couvra_mdac
.subckt couvra_mdac vip vin
.ends couvra_mdac
