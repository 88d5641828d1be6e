* Nikspread four-slice tile
* Slices 0 and 2 are group A (reference +delta), slices 1 and 3 group B (reference swapped).

.subckt nik_tile vip vin vrp vrn ntail clkt d0 d1 d2 d3 vdd vss

* clock
xdrv clkt clk clkb vdd vss nik_clkdrv

* slices
xp0 vip vin vrp vrn a0p a0n ntail vdd vss nik_preamp
xc0 a0p a0n clk clkb d0 vdd vss nik_comparator
xp1 vip vin vrn vrp a1p a1n ntail vdd vss nik_preamp
xc1 a1p a1n clk clkb d1 vdd vss nik_comparator
xp2 vip vin vrp vrn a2p a2n ntail vdd vss nik_preamp
xc2 a2p a2n clk clkb d2 vdd vss nik_comparator
xp3 vip vin vrn vrp a3p a3n ntail vdd vss nik_preamp
xc3 a3p a3n clk clkb d3 vdd vss nik_comparator

* reference decoupling, 0.55 pF on each line
xcr1 vrp vss cap_cmim w=19.2u l=19.2u
xcr2 vrn vss cap_cmim w=19.2u l=19.2u

.ends nik_tile
