.subckt fc_coil tankp tankn ct

* SERIES BRANCH
lp tankp coilp 0.75n
rp coilp ct 1.8
ln ct coiln 0.75n
rn coiln tankn 1.8

* SUBSTRATE BRANCHES
* The shunt branches return to the centre tap, since the coil has no ground port. The centre
* tap is a virtual ground for the differential mode, so the tank sees the same oxide and
* substrate loss as over a grounded substrate, and the branches keep a DC path.
cox_p tankp subp 30f
rsub_p subp ct 300
cox_n tankn subn 30f
rsub_n subn ct 300
.ends fc_coil
