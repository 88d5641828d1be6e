* Nikspread bias

.subckt nik_bias ibias ntail vss

* diode, four tail units
xm1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 ibias ibias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail gate line, about 1 mm across the array
rw1 ibias ntail 200
cw1 ntail vss 150f

* line decoupling, keeps tail switching off the shared gate
xc1 ntail vss cap_cmim w=25u l=25u

.ends nik_bias
