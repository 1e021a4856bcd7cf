* p-well to deep n-well junction without series resistance

* The kit's noresistor model scales its junction capacitance by these two parameters, which the
* continuous library does not define. They are tied to the library's own pw2dn corner parameter,
* so the junction follows the process corner as the library's pw2dn does.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_pw_dnw_cj/0.0003824}

* The continuous library wraps every kit diode in a subcircuit of the model's name, and the
* schematics are simulated through that form, so the noresistor model gets the same wrapper.
* Area in um^2, perimeter in um.
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor well deep area=1 pj=1
d1 well deep sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={pj}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
