.subckt coil ta tb ct
* the kit has no inductor model for ngspice, so the coil is a plain L, R, C pi model
* series loss follows TopMetal2 sheet resistance, tc1 3800 ppm/K from 27 C
* (SG13G2 Process Specification, section 2.13), and the corner's coil_rs
* halves coupled by k 0.5, 1.2 nH across ta and tb
la ta na 0.4n
lb nb tb 0.4n
kab la lb 0.5
ra na ct {1.371*coil_rs} tc1=3.8e-3
rb ct nb {1.371*coil_rs} tc1=3.8e-3

* winding capacitance
* the substrate side is returned to the centre tap, an ac ground, because the cell has no substrate pin
cpa ta ct 40f
cpb tb ct 40f
cab ta tb 10f
.ends coil
