* Nikspread slice wiring from the tile extraction

* The slice is simulated as schematic here, so the capacitance that the extraction of the drawn
* tile finds on each of its nets (summed to ground) is put back beside it.
cx_outp outp 0 3.06f
cx_outn outn 0 3.02f
cx_si xpre.si 0 2.89f
cx_sr xpre.sr 0 4.15f
cx_fn xcmp.fn 0 3.23f
cx_fp xcmp.fp 0 3.31f
cx_ft xcmp.ft 0 2.43f
cx_lt xcmp.lt 0 2.82f
cx_coutp xcmp.outp 0 4.99f
cx_coutn xcmp.outn 0 4.86f
cx_q xcmp.q 0 6.24f
cx_qb xcmp.qb 0 5.89f
cx_q1 xcmp.q1 0 1.60f
cx_qb1 xcmp.qb1 0 1.67f
cx_qi xcmp.qi 0 3.79f
cx_d d 0 3.15f
