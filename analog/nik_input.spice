* Nikspread input network

.subckt nik_input inp inn tp tn vcm vss

* coupling capacitors, 72 units of 30 um a side, top plates on the slice side
* 97.6 pF nominal keeps 87.8 pF at the low capacitance corner, which puts the high-pass corner
* at 19.0 MHz with a 50 ohm source and the termination at its low corner.
xcp1 tp inp cap_cmim w=30u l=30u
xcp2 tp inp cap_cmim w=30u l=30u
xcp3 tp inp cap_cmim w=30u l=30u
xcp4 tp inp cap_cmim w=30u l=30u
xcp5 tp inp cap_cmim w=30u l=30u
xcp6 tp inp cap_cmim w=30u l=30u
xcp7 tp inp cap_cmim w=30u l=30u
xcp8 tp inp cap_cmim w=30u l=30u
xcp9 tp inp cap_cmim w=30u l=30u
xcp10 tp inp cap_cmim w=30u l=30u
xcp11 tp inp cap_cmim w=30u l=30u
xcp12 tp inp cap_cmim w=30u l=30u
xcp13 tp inp cap_cmim w=30u l=30u
xcp14 tp inp cap_cmim w=30u l=30u
xcp15 tp inp cap_cmim w=30u l=30u
xcp16 tp inp cap_cmim w=30u l=30u
xcp17 tp inp cap_cmim w=30u l=30u
xcp18 tp inp cap_cmim w=30u l=30u
xcp19 tp inp cap_cmim w=30u l=30u
xcp20 tp inp cap_cmim w=30u l=30u
xcp21 tp inp cap_cmim w=30u l=30u
xcp22 tp inp cap_cmim w=30u l=30u
xcp23 tp inp cap_cmim w=30u l=30u
xcp24 tp inp cap_cmim w=30u l=30u
xcp25 tp inp cap_cmim w=30u l=30u
xcp26 tp inp cap_cmim w=30u l=30u
xcp27 tp inp cap_cmim w=30u l=30u
xcp28 tp inp cap_cmim w=30u l=30u
xcp29 tp inp cap_cmim w=30u l=30u
xcp30 tp inp cap_cmim w=30u l=30u
xcp31 tp inp cap_cmim w=30u l=30u
xcp32 tp inp cap_cmim w=30u l=30u
xcp33 tp inp cap_cmim w=30u l=30u
xcp34 tp inp cap_cmim w=30u l=30u
xcp35 tp inp cap_cmim w=30u l=30u
xcp36 tp inp cap_cmim w=30u l=30u
xcp37 tp inp cap_cmim w=30u l=30u
xcp38 tp inp cap_cmim w=30u l=30u
xcp39 tp inp cap_cmim w=30u l=30u
xcp40 tp inp cap_cmim w=30u l=30u
xcp41 tp inp cap_cmim w=30u l=30u
xcp42 tp inp cap_cmim w=30u l=30u
xcp43 tp inp cap_cmim w=30u l=30u
xcp44 tp inp cap_cmim w=30u l=30u
xcp45 tp inp cap_cmim w=30u l=30u
xcp46 tp inp cap_cmim w=30u l=30u
xcp47 tp inp cap_cmim w=30u l=30u
xcp48 tp inp cap_cmim w=30u l=30u
xcp49 tp inp cap_cmim w=30u l=30u
xcp50 tp inp cap_cmim w=30u l=30u
xcp51 tp inp cap_cmim w=30u l=30u
xcp52 tp inp cap_cmim w=30u l=30u
xcp53 tp inp cap_cmim w=30u l=30u
xcp54 tp inp cap_cmim w=30u l=30u
xcp55 tp inp cap_cmim w=30u l=30u
xcp56 tp inp cap_cmim w=30u l=30u
xcp57 tp inp cap_cmim w=30u l=30u
xcp58 tp inp cap_cmim w=30u l=30u
xcp59 tp inp cap_cmim w=30u l=30u
xcp60 tp inp cap_cmim w=30u l=30u
xcp61 tp inp cap_cmim w=30u l=30u
xcp62 tp inp cap_cmim w=30u l=30u
xcp63 tp inp cap_cmim w=30u l=30u
xcp64 tp inp cap_cmim w=30u l=30u
xcp65 tp inp cap_cmim w=30u l=30u
xcp66 tp inp cap_cmim w=30u l=30u
xcp67 tp inp cap_cmim w=30u l=30u
xcp68 tp inp cap_cmim w=30u l=30u
xcp69 tp inp cap_cmim w=30u l=30u
xcp70 tp inp cap_cmim w=30u l=30u
xcp71 tp inp cap_cmim w=30u l=30u
xcp72 tp inp cap_cmim w=30u l=30u
xcn1 tn inn cap_cmim w=30u l=30u
xcn2 tn inn cap_cmim w=30u l=30u
xcn3 tn inn cap_cmim w=30u l=30u
xcn4 tn inn cap_cmim w=30u l=30u
xcn5 tn inn cap_cmim w=30u l=30u
xcn6 tn inn cap_cmim w=30u l=30u
xcn7 tn inn cap_cmim w=30u l=30u
xcn8 tn inn cap_cmim w=30u l=30u
xcn9 tn inn cap_cmim w=30u l=30u
xcn10 tn inn cap_cmim w=30u l=30u
xcn11 tn inn cap_cmim w=30u l=30u
xcn12 tn inn cap_cmim w=30u l=30u
xcn13 tn inn cap_cmim w=30u l=30u
xcn14 tn inn cap_cmim w=30u l=30u
xcn15 tn inn cap_cmim w=30u l=30u
xcn16 tn inn cap_cmim w=30u l=30u
xcn17 tn inn cap_cmim w=30u l=30u
xcn18 tn inn cap_cmim w=30u l=30u
xcn19 tn inn cap_cmim w=30u l=30u
xcn20 tn inn cap_cmim w=30u l=30u
xcn21 tn inn cap_cmim w=30u l=30u
xcn22 tn inn cap_cmim w=30u l=30u
xcn23 tn inn cap_cmim w=30u l=30u
xcn24 tn inn cap_cmim w=30u l=30u
xcn25 tn inn cap_cmim w=30u l=30u
xcn26 tn inn cap_cmim w=30u l=30u
xcn27 tn inn cap_cmim w=30u l=30u
xcn28 tn inn cap_cmim w=30u l=30u
xcn29 tn inn cap_cmim w=30u l=30u
xcn30 tn inn cap_cmim w=30u l=30u
xcn31 tn inn cap_cmim w=30u l=30u
xcn32 tn inn cap_cmim w=30u l=30u
xcn33 tn inn cap_cmim w=30u l=30u
xcn34 tn inn cap_cmim w=30u l=30u
xcn35 tn inn cap_cmim w=30u l=30u
xcn36 tn inn cap_cmim w=30u l=30u
xcn37 tn inn cap_cmim w=30u l=30u
xcn38 tn inn cap_cmim w=30u l=30u
xcn39 tn inn cap_cmim w=30u l=30u
xcn40 tn inn cap_cmim w=30u l=30u
xcn41 tn inn cap_cmim w=30u l=30u
xcn42 tn inn cap_cmim w=30u l=30u
xcn43 tn inn cap_cmim w=30u l=30u
xcn44 tn inn cap_cmim w=30u l=30u
xcn45 tn inn cap_cmim w=30u l=30u
xcn46 tn inn cap_cmim w=30u l=30u
xcn47 tn inn cap_cmim w=30u l=30u
xcn48 tn inn cap_cmim w=30u l=30u
xcn49 tn inn cap_cmim w=30u l=30u
xcn50 tn inn cap_cmim w=30u l=30u
xcn51 tn inn cap_cmim w=30u l=30u
xcn52 tn inn cap_cmim w=30u l=30u
xcn53 tn inn cap_cmim w=30u l=30u
xcn54 tn inn cap_cmim w=30u l=30u
xcn55 tn inn cap_cmim w=30u l=30u
xcn56 tn inn cap_cmim w=30u l=30u
xcn57 tn inn cap_cmim w=30u l=30u
xcn58 tn inn cap_cmim w=30u l=30u
xcn59 tn inn cap_cmim w=30u l=30u
xcn60 tn inn cap_cmim w=30u l=30u
xcn61 tn inn cap_cmim w=30u l=30u
xcn62 tn inn cap_cmim w=30u l=30u
xcn63 tn inn cap_cmim w=30u l=30u
xcn64 tn inn cap_cmim w=30u l=30u
xcn65 tn inn cap_cmim w=30u l=30u
xcn66 tn inn cap_cmim w=30u l=30u
xcn67 tn inn cap_cmim w=30u l=30u
xcn68 tn inn cap_cmim w=30u l=30u
xcn69 tn inn cap_cmim w=30u l=30u
xcn70 tn inn cap_cmim w=30u l=30u
xcn71 tn inn cap_cmim w=30u l=30u
xcn72 tn inn cap_cmim w=30u l=30u

* termination, 2 x 50 ohm
xr1 tp vcm vss rppd w=10u l=1.65u
xr2 tn vcm vss rppd w=10u l=1.65u

* centre tap decoupling, 2 units
* The coupling arrays hold the input nodes at high frequency, so the centre tap needs only
* enough to keep the ladder midpoint quiet. The rest of the macro's MIM allowance goes to them.
xcc1 vcm vss cap_cmim w=30u l=30u
xcc2 vcm vss cap_cmim w=30u l=30u

.ends nik_input
