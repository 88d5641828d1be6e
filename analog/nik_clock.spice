* Nikspread clock receiver, trunk and counter clock

.subckt nik_clock clk clkt clkd vdd vss

* receiver
* Sized to drive the trunk driver and the delay line without slowing the trunk.
xm1 r1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 r1 clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trunk driver for 16 leaf drivers
xm3 clkt r1 vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xm4 clkt r1 vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* counter clock, an RC delay after the falling edge of clk
* rppd and MIM hold the RC part within about 20 % over corners and temperature, so most of the
* spread left comes from the inverters. CLKD must rise 0.5 to 1.1 ns after CLK falls.
xr1 r1 rc vss rppd w=0.5u l=16u
xc1 rc vss cap_cmim w=5.5u l=5.5u
xm5 c1 rc vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 c1 rc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 clkd c1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xm8 clkd c1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends nik_clock
