* Nikspread slice array, 16 tiles

.subckt nik_array vip vin vrp vrn ntail clkt
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ vdd vss

xt0 vip vin vrp vrn ntail clkt d0 d1 d2 d3 vdd vss nik_tile
xt1 vip vin vrp vrn ntail clkt d4 d5 d6 d7 vdd vss nik_tile
xt2 vip vin vrp vrn ntail clkt d8 d9 d10 d11 vdd vss nik_tile
xt3 vip vin vrp vrn ntail clkt d12 d13 d14 d15 vdd vss nik_tile
xt4 vip vin vrp vrn ntail clkt d16 d17 d18 d19 vdd vss nik_tile
xt5 vip vin vrp vrn ntail clkt d20 d21 d22 d23 vdd vss nik_tile
xt6 vip vin vrp vrn ntail clkt d24 d25 d26 d27 vdd vss nik_tile
xt7 vip vin vrp vrn ntail clkt d28 d29 d30 d31 vdd vss nik_tile
xt8 vip vin vrp vrn ntail clkt d32 d33 d34 d35 vdd vss nik_tile
xt9 vip vin vrp vrn ntail clkt d36 d37 d38 d39 vdd vss nik_tile
xt10 vip vin vrp vrn ntail clkt d40 d41 d42 d43 vdd vss nik_tile
xt11 vip vin vrp vrn ntail clkt d44 d45 d46 d47 vdd vss nik_tile
xt12 vip vin vrp vrn ntail clkt d48 d49 d50 d51 vdd vss nik_tile
xt13 vip vin vrp vrn ntail clkt d52 d53 d54 d55 vdd vss nik_tile
xt14 vip vin vrp vrn ntail clkt d56 d57 d58 d59 vdd vss nik_tile
xt15 vip vin vrp vrn ntail clkt d60 d61 d62 d63 vdd vss nik_tile

.ends nik_array
