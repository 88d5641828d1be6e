Nikspread common noise

.include bench/nik_supplies.spice
.include analog/nik_array.spice

* blocks around the one under test
* A configuration supplies its own cells in place of these copies, so one deck serves the
* macro and each drawn block alone.
.include analog/nik_tile.spice
.include analog/nik_preamp.spice
.include analog/nik_comparator.spice
.include analog/nik_clkdrv.spice
.include analog/nik_input.spice
.include analog/nik_ladder.spice
.include analog/nik_bias.spice
.include analog/nik_clock.spice

* KLU gives wrong .noise results, so the sparse solver is used
* Each of the five noise analyses solves its own operating point. The direct solution gives up
* after its 100 iterations and ends in gmin stepping, so the deck goes there at once: at tt,
* sample 1, of the model bench the run took 82 s against 116 s on one core (330 against 430
* iterations an analysis), with every printed figure the same to its last digit.
.options sparse noopiter

* 16 tiles on the input and reference lines, in reset
* The tiles load the lines themselves, so the extracted tile brings its own wiring here once
* its layout is used. They come first, as in the macro.
* The SR latches get no nodeset, since their nets lie inside the tile. At ss_cold and ff_cold the
* operating point leaves them balanced between their states. Latches pulled to a state moved the
* figure by under 0.01 uV, since each one sits behind its comparator in reset.
xarray tp tn vrp vrn ntail clkt
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ vdd 0 nik_array

* input network, 50 ohm source a side
xinput inp inn tp tn vcm 0 nik_input
cw_tp tp 0 20f
cw_tn tn 0 20f
vinp inp_src 0 dc 0 ac 1
rinp inp_src inp 50
vinn inn_src 0 dc 0
rinn inn_src inn 50

* reference, split code 8
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder
vsplit_high s1 0 {vdd}
vsplit_low s0 0 0
rsplit3 s1 split3 1k
rsplit2 s0 split2 1k
rsplit1 s0 split1 1k
rsplit0 s0 split0 1k

* bias, with the tail line joined to the replica's drain
xbias ibias vcm ntail 0 nik_bias
rline ibias ntail 200

* clock held low through 50 ohm into the receiver and trunk
* With clk low every comparator rests in reset.
vclk clk_src 0 0
rclk clk_src clk 50
xclock clk clkt clkd vdd 0 nik_clock
cw_trunk clkt 0 60f
cw_clkd clkd 0 100f

* decision lines, 25 fF each and a counter input inverter
cline0 d0 0 25f
cline1 d1 0 25f
cline2 d2 0 25f
cline3 d3 0 25f
cline4 d4 0 25f
cline5 d5 0 25f
cline6 d6 0 25f
cline7 d7 0 25f
cline8 d8 0 25f
cline9 d9 0 25f
cline10 d10 0 25f
cline11 d11 0 25f
cline12 d12 0 25f
cline13 d13 0 25f
cline14 d14 0 25f
cline15 d15 0 25f
cline16 d16 0 25f
cline17 d17 0 25f
cline18 d18 0 25f
cline19 d19 0 25f
cline20 d20 0 25f
cline21 d21 0 25f
cline22 d22 0 25f
cline23 d23 0 25f
cline24 d24 0 25f
cline25 d25 0 25f
cline26 d26 0 25f
cline27 d27 0 25f
cline28 d28 0 25f
cline29 d29 0 25f
cline30 d30 0 25f
cline31 d31 0 25f
cline32 d32 0 25f
cline33 d33 0 25f
cline34 d34 0 25f
cline35 d35 0 25f
cline36 d36 0 25f
cline37 d37 0 25f
cline38 d38 0 25f
cline39 d39 0 25f
cline40 d40 0 25f
cline41 d41 0 25f
cline42 d42 0 25f
cline43 d43 0 25f
cline44 d44 0 25f
cline45 d45 0 25f
cline46 d46 0 25f
cline47 d47 0 25f
cline48 d48 0 25f
cline49 d49 0 25f
cline50 d50 0 25f
cline51 d51 0 25f
cline52 d52 0 25f
cline53 d53 0 25f
cline54 d54 0 25f
cline55 d55 0 25f
cline56 d56 0 25f
cline57 d57 0 25f
cline58 d58 0 25f
cline59 d59 0 25f
cline60 d60 0 25f
cline61 d61 0 25f
cline62 d62 0 25f
cline63 d63 0 25f
xmn0 cin0 d0 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp0 cin0 d0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn1 cin1 d1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp1 cin1 d1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn2 cin2 d2 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp2 cin2 d2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn3 cin3 d3 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp3 cin3 d3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn4 cin4 d4 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp4 cin4 d4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn5 cin5 d5 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp5 cin5 d5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn6 cin6 d6 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp6 cin6 d6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn7 cin7 d7 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp7 cin7 d7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn8 cin8 d8 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp8 cin8 d8 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn9 cin9 d9 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp9 cin9 d9 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn10 cin10 d10 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp10 cin10 d10 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn11 cin11 d11 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp11 cin11 d11 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn12 cin12 d12 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp12 cin12 d12 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn13 cin13 d13 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp13 cin13 d13 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn14 cin14 d14 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp14 cin14 d14 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn15 cin15 d15 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp15 cin15 d15 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn16 cin16 d16 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp16 cin16 d16 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn17 cin17 d17 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp17 cin17 d17 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn18 cin18 d18 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp18 cin18 d18 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn19 cin19 d19 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp19 cin19 d19 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn20 cin20 d20 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp20 cin20 d20 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn21 cin21 d21 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp21 cin21 d21 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn22 cin22 d22 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp22 cin22 d22 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn23 cin23 d23 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp23 cin23 d23 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn24 cin24 d24 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp24 cin24 d24 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn25 cin25 d25 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp25 cin25 d25 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn26 cin26 d26 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp26 cin26 d26 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn27 cin27 d27 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp27 cin27 d27 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn28 cin28 d28 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp28 cin28 d28 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn29 cin29 d29 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp29 cin29 d29 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn30 cin30 d30 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp30 cin30 d30 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn31 cin31 d31 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp31 cin31 d31 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn32 cin32 d32 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp32 cin32 d32 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn33 cin33 d33 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp33 cin33 d33 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn34 cin34 d34 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp34 cin34 d34 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn35 cin35 d35 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp35 cin35 d35 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn36 cin36 d36 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp36 cin36 d36 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn37 cin37 d37 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp37 cin37 d37 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn38 cin38 d38 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp38 cin38 d38 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn39 cin39 d39 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp39 cin39 d39 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn40 cin40 d40 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp40 cin40 d40 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn41 cin41 d41 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp41 cin41 d41 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn42 cin42 d42 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp42 cin42 d42 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn43 cin43 d43 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp43 cin43 d43 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn44 cin44 d44 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp44 cin44 d44 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn45 cin45 d45 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp45 cin45 d45 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn46 cin46 d46 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp46 cin46 d46 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn47 cin47 d47 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp47 cin47 d47 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn48 cin48 d48 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp48 cin48 d48 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn49 cin49 d49 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp49 cin49 d49 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn50 cin50 d50 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp50 cin50 d50 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn51 cin51 d51 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp51 cin51 d51 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn52 cin52 d52 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp52 cin52 d52 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn53 cin53 d53 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp53 cin53 d53 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn54 cin54 d54 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp54 cin54 d54 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn55 cin55 d55 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp55 cin55 d55 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn56 cin56 d56 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp56 cin56 d56 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn57 cin57 d57 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp57 cin57 d57 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn58 cin58 d58 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp58 cin58 d58 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn59 cin59 d59 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp59 cin59 d59 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn60 cin60 d60 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp60 cin60 d60 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn61 cin61 d61 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp61 cin61 d61 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn62 cin62 d62 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp62 cin62 d62 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xmn63 cin63 d63 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmp63 cin63 d63 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
ccin0 cin0 0 2f
ccin1 cin1 0 2f
ccin2 cin2 0 2f
ccin3 cin3 0 2f
ccin4 cin4 0 2f
ccin5 cin5 0 2f
ccin6 cin6 0 2f
ccin7 cin7 0 2f
ccin8 cin8 0 2f
ccin9 cin9 0 2f
ccin10 cin10 0 2f
ccin11 cin11 0 2f
ccin12 cin12 0 2f
ccin13 cin13 0 2f
ccin14 cin14 0 2f
ccin15 cin15 0 2f
ccin16 cin16 0 2f
ccin17 cin17 0 2f
ccin18 cin18 0 2f
ccin19 cin19 0 2f
ccin20 cin20 0 2f
ccin21 cin21 0 2f
ccin22 cin22 0 2f
ccin23 cin23 0 2f
ccin24 cin24 0 2f
ccin25 cin25 0 2f
ccin26 cin26 0 2f
ccin27 cin27 0 2f
ccin28 cin28 0 2f
ccin29 cin29 0 2f
ccin30 cin30 0 2f
ccin31 cin31 0 2f
ccin32 cin32 0 2f
ccin33 cin33 0 2f
ccin34 cin34 0 2f
ccin35 cin35 0 2f
ccin36 cin36 0 2f
ccin37 cin37 0 2f
ccin38 cin38 0 2f
ccin39 cin39 0 2f
ccin40 cin40 0 2f
ccin41 cin41 0 2f
ccin42 cin42 0 2f
ccin43 cin43 0 2f
ccin44 cin44 0 2f
ccin45 cin45 0 2f
ccin46 cin46 0 2f
ccin47 cin47 0 2f
ccin48 cin48 0 2f
ccin49 cin49 0 2f
ccin50 cin50 0 2f
ccin51 cin51 0 2f
ccin52 cin52 0 2f
ccin53 cin53 0 2f
ccin54 cin54 0 2f
ccin55 cin55 0 2f
ccin56 cin56 0 2f
ccin57 cin57 0 2f
ccin58 cin58 0 2f
ccin59 cin59 0 2f
ccin60 cin60 0 2f
ccin61 cin61 0 2f
ccin62 cin62 0 2f
ccin63 cin63 0 2f

* check copy of the input network with silent bench resistors
* Only its two rppd can make noise at tpc - tnc, so a silent kit resistor reads near zero.
* A 70 fF stand-in for the tiles' input load is enough here, since the 25 ohm source
* keeps that pole far above 1 GHz.
xcheck inpc innc tpc tnc vcmc 0 nik_input
vinpc inpc_src 0 dc 0
rinpc inpc_src inpc 50 noisy=0
vinnc innc_src 0 dc 0
rinnc innc_src innc 50 noisy=0
vcmc vcmc_src 0 {vref_mid}
rcmc vcmc_src vcmc 10 noisy=0
cline_pc tpc 0 70f
cline_nc tnc 0 70f

.control
* run the termination, the kit resistors alone and each reference line
* Each run makes new plots, so results are carried in variables.
noise v(tp,tn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set termination = $&total
noise v(tpc,tnc) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set rppd = $&total
noise v(vrp,vrn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set ladder = $&total
noise v(vrp) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set vrp = $&total
noise v(vrn) vinp dec 20 1k 1g
let total = 1e6*onoise_total
set vrn = $&total
rusage time

* hand estimates over the band, 4kTRB at the run temperature
* Above the coupling corner each side is 50 ohm of rppd across the 50 ohm source, and the
* kit resistors alone give half of that differential noise through the same divider.
let termination_uv = $termination
let rppd_uv = $rppd
let ladder_uv = $ladder
let vrp_uv = $vrp
let vrn_uv = $vrn
let kelvin = @rinp[temp] + 273.15
let hand_termination_uv = 1e6*sqrt(4*1.380649e-23*kelvin*50*1e9)
let hand_rppd_uv = 1e6*sqrt(4*1.380649e-23*kelvin*25*1e9)
print termination_uv hand_termination_uv rppd_uv hand_rppd_uv
print vrp_uv vrn_uv ladder_uv

* combine as uncorrelated sources
let common_uv = sqrt(termination_uv^2 + ladder_uv^2)
print common_uv
.endc

.end
