Nikspread threshold deck
* The command inserts the kit, the cells and the split bits after the title.

.include bench/nik_supplies.spice

* split code, bits set by the command as split_b0 to split_b3
vsplit0 s0 0 {vddd*split_b0}
vsplit1 s1 0 {vddd*split_b1}
vsplit2 s2 0 {vddd*split_b2}
vsplit3 s3 0 {vddd*split_b3}
rsplit0 s0 split0 1k
rsplit1 s1 split1 1k
rsplit2 s2 split2 1k
rsplit3 s3 split3 1k

* tiles in the order of nik_array, each on its own input
* No block comes ahead of them, so a seed draws the slices of the macro deck.
xt0 vip0 vin0 vrp vrn ntail clkt d0 d1 d2 d3 vdd 0 nik_tile
xt1 vip1 vin1 vrp vrn ntail clkt d4 d5 d6 d7 vdd 0 nik_tile
xt2 vip2 vin2 vrp vrn ntail clkt d8 d9 d10 d11 vdd 0 nik_tile
xt3 vip3 vin3 vrp vrn ntail clkt d12 d13 d14 d15 vdd 0 nik_tile
xt4 vip4 vin4 vrp vrn ntail clkt d16 d17 d18 d19 vdd 0 nik_tile
xt5 vip5 vin5 vrp vrn ntail clkt d20 d21 d22 d23 vdd 0 nik_tile
xt6 vip6 vin6 vrp vrn ntail clkt d24 d25 d26 d27 vdd 0 nik_tile
xt7 vip7 vin7 vrp vrn ntail clkt d28 d29 d30 d31 vdd 0 nik_tile
xt8 vip8 vin8 vrp vrn ntail clkt d32 d33 d34 d35 vdd 0 nik_tile
xt9 vip9 vin9 vrp vrn ntail clkt d36 d37 d38 d39 vdd 0 nik_tile
xt10 vip10 vin10 vrp vrn ntail clkt d40 d41 d42 d43 vdd 0 nik_tile
xt11 vip11 vin11 vrp vrn ntail clkt d44 d45 d46 d47 vdd 0 nik_tile
xt12 vip12 vin12 vrp vrn ntail clkt d48 d49 d50 d51 vdd 0 nik_tile
xt13 vip13 vin13 vrp vrn ntail clkt d52 d53 d54 d55 vdd 0 nik_tile
xt14 vip14 vin14 vrp vrn ntail clkt d56 d57 d58 d59 vdd 0 nik_tile
xt15 vip15 vin15 vrp vrn ntail clkt d60 d61 d62 d63 vdd 0 nik_tile

* other blocks in the macro's order
* The input network sits on its own nodes, where it only keeps the kit's draws in step.
xinput inp inn tp tn vcm 0 nik_input
rinp_open inp 0 10meg
rinn_open inn 0 10meg
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
xbias ibias vcm ntail 0 nik_bias
rw_tail ibias ntail 200
cw_tail ntail 0 150f
xclock clk clkt clkd vdd 0 nik_clock
cw_trunk clkt 0 60f
cw_clkd clkd 0 100f

* decision lines to the counter
cw0 d0 0 25f
cw1 d1 0 25f
cw2 d2 0 25f
cw3 d3 0 25f
cw4 d4 0 25f
cw5 d5 0 25f
cw6 d6 0 25f
cw7 d7 0 25f
cw8 d8 0 25f
cw9 d9 0 25f
cw10 d10 0 25f
cw11 d11 0 25f
cw12 d12 0 25f
cw13 d13 0 25f
cw14 d14 0 25f
cw15 d15 0 25f
cw16 d16 0 25f
cw17 d17 0 25f
cw18 d18 0 25f
cw19 d19 0 25f
cw20 d20 0 25f
cw21 d21 0 25f
cw22 d22 0 25f
cw23 d23 0 25f
cw24 d24 0 25f
cw25 d25 0 25f
cw26 d26 0 25f
cw27 d27 0 25f
cw28 d28 0 25f
cw29 d29 0 25f
cw30 d30 0 25f
cw31 d31 0 25f
cw32 d32 0 25f
cw33 d33 0 25f
cw34 d34 0 25f
cw35 d35 0 25f
cw36 d36 0 25f
cw37 d37 0 25f
cw38 d38 0 25f
cw39 d39 0 25f
cw40 d40 0 25f
cw41 d41 0 25f
cw42 d42 0 25f
cw43 d43 0 25f
cw44 d44 0 25f
cw45 d45 0 25f
cw46 d46 0 25f
cw47 d47 0 25f
cw48 d48 0 25f
cw49 d49 0 25f
cw50 d50 0 25f
cw51 d51 0 25f
cw52 d52 0 25f
cw53 d53 0 25f
cw54 d54 0 25f
cw55 d55 0 25f
cw56 d56 0 25f
cw57 d57 0 25f
cw58 d58 0 25f
cw59 d59 0 25f
cw60 d60 0 25f
cw61 d61 0 25f
cw62 d62 0 25f
cw63 d63 0 25f

* tile inputs, 50 ohm a side around the ladder midpoint
* The search alters each pair of sources to set its tile's level.
vp0 sp0 0 {vref_mid}
rp0 sp0 vip0 50
vn0 sn0 0 {vref_mid}
rn0 sn0 vin0 50
vp1 sp1 0 {vref_mid}
rp1 sp1 vip1 50
vn1 sn1 0 {vref_mid}
rn1 sn1 vin1 50
vp2 sp2 0 {vref_mid}
rp2 sp2 vip2 50
vn2 sn2 0 {vref_mid}
rn2 sn2 vin2 50
vp3 sp3 0 {vref_mid}
rp3 sp3 vip3 50
vn3 sn3 0 {vref_mid}
rn3 sn3 vin3 50
vp4 sp4 0 {vref_mid}
rp4 sp4 vip4 50
vn4 sn4 0 {vref_mid}
rn4 sn4 vin4 50
vp5 sp5 0 {vref_mid}
rp5 sp5 vip5 50
vn5 sn5 0 {vref_mid}
rn5 sn5 vin5 50
vp6 sp6 0 {vref_mid}
rp6 sp6 vip6 50
vn6 sn6 0 {vref_mid}
rn6 sn6 vin6 50
vp7 sp7 0 {vref_mid}
rp7 sp7 vip7 50
vn7 sn7 0 {vref_mid}
rn7 sn7 vin7 50
vp8 sp8 0 {vref_mid}
rp8 sp8 vip8 50
vn8 sn8 0 {vref_mid}
rn8 sn8 vin8 50
vp9 sp9 0 {vref_mid}
rp9 sp9 vip9 50
vn9 sn9 0 {vref_mid}
rn9 sn9 vin9 50
vp10 sp10 0 {vref_mid}
rp10 sp10 vip10 50
vn10 sn10 0 {vref_mid}
rn10 sn10 vin10 50
vp11 sp11 0 {vref_mid}
rp11 sp11 vip11 50
vn11 sn11 0 {vref_mid}
rn11 sn11 vin11 50
vp12 sp12 0 {vref_mid}
rp12 sp12 vip12 50
vn12 sn12 0 {vref_mid}
rn12 sn12 vin12 50
vp13 sp13 0 {vref_mid}
rp13 sp13 vip13 50
vn13 sn13 0 {vref_mid}
rn13 sn13 vin13 50
vp14 sp14 0 {vref_mid}
rp14 sp14 vip14 50
vn14 sn14 0 {vref_mid}
rn14 sn14 vin14 50
vp15 sp15 0 {vref_mid}
rp15 sp15 vip15 50
vn15 sn15 0 {vref_mid}
rn15 sn15 vin15 50

* one rising clock edge, 50 ps through 50 ohm
* The search reads the decision lines 2.4 ns into the run, after the slowest regeneration.
vclk clk_src 0 pwl(0 0 100p 0 150p {vdd})
rclk clk_src clk 50

* the macro deck's tolerance
* trtol=1 keeps the time step fine enough to resolve the comparators' regeneration. At ff_cold
* the default of 7 moved the thresholds 9.4 mV rms (up to 44 mV) from a search at reltol=1e-5,
* 3 gave 3.4 mV and 1 gives 0.8 mV, as close as reltol=1e-4. It costs about a third more time.
* The direct solution of an operating point from nothing fails on the bistable latches, so the
* command's first operating point goes to gmin stepping at once; the search's steps start from
* that point's node voltages as nodesets, from which the direct solution converges (see
* nik::bench::thresholds). The command holds each SR latch low in the transient's operating
* point through a conductance that it switches off before the clock edge (see
* nik::bench::latch_states), and KLU solves that operating point.
.option reltol=1e-3 trtol=1 klu

.end
