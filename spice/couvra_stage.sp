.subckt couvra_stage vip vin vop von tha thb refp refn vcmi k3 ps psb pse pseb pa pab pae rs rsb ib hi lo vdd vss

xmdac vip vin vop von vop von refp refn vcmi k3 ps psb pse pa pab pae rs rsb hi lo ib cm cm vdd vss couvra_mdac

* sub-adc, strobed as pse falls
xhi vip vin tha thb pseb hi hib vdd vss couvra_comparator
xlo vip vin thb tha pseb lo lob vdd vss couvra_comparator

.ends couvra_stage
