* Nikspread input network

.subckt nik_input inp inn tp tn vcm vss

* coupling capacitors, 4 x 50 pF a side
* 200 pF nominal keeps 180 pF at the low capacitance corner.
xc1 inp tp cap_cmim w=182.6u l=182.6u
xc2 inp tp cap_cmim w=182.6u l=182.6u
xc3 inp tp cap_cmim w=182.6u l=182.6u
xc4 inp tp cap_cmim w=182.6u l=182.6u
xc5 inn tn cap_cmim w=182.6u l=182.6u
xc6 inn tn cap_cmim w=182.6u l=182.6u
xc7 inn tn cap_cmim w=182.6u l=182.6u
xc8 inn tn cap_cmim w=182.6u l=182.6u

* termination, 2 x 50 ohm
xr1 tp vcm vss rppd w=10u l=1.65u
xr2 vcm tn vss rppd w=10u l=1.65u

* centre tap decoupling, 2 x 11 pF
xc9 vcm vss cap_cmim w=85.6u l=85.6u
xc10 vcm vss cap_cmim w=85.6u l=85.6u

* wiring estimate
cw1 tp vss 20f
cw2 tn vss 20f

.ends nik_input
