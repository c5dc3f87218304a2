* The cells of bench residue
* couvra_mdac, extracted by the project
* couvra_mdac
.subckt couvra_mdac vip vin
.ends couvra_mdac
