Nikspread ladder split at every code

.include bench/nik_supplies.spice

* split bits, each set by the command before an operating point
vsplit0 s0 0 0
vsplit1 s1 0 0
vsplit2 s2 0 0
vsplit3 s3 0 0
rsplit0 s0 split0 1k
rsplit1 s1 split1 1k
rsplit2 s2 split2 1k
rsplit3 s3 split3 1k

* ladder alone
* The tiles' gates draw no current, so the split at DC needs no load.
xladder vrefh vrefl split3 split2 split1 split0 vrp vrn vcm vdd 0 nik_ladder

.end
