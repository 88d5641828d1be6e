* Nikspread slice wiring from the tile extraction

* The slice is simulated as schematic here, so the capacitance that the extraction of the drawn
* tile finds on each of its nets (summed to ground) is put back beside it.
cx_outp outp 0 3.07f
cx_outn outn 0 3.03f
cx_si xpre.si 0 2.91f
cx_sr xpre.sr 0 4.17f
cx_fn xcmp.fn 0 3.66f
cx_fp xcmp.fp 0 3.66f
cx_ft xcmp.ft 0 2.42f
cx_lt xcmp.lt 0 2.80f
cx_coutp xcmp.outp 0 6.01f
cx_coutn xcmp.outn 0 6.01f
cx_q xcmp.q 0 7.07f
cx_qb xcmp.qb 0 6.51f
cx_q1 xcmp.q1 0 1.60f
cx_qb1 xcmp.qb1 0 1.68f
cx_qi xcmp.qi 0 4.47f
cx_d d 0 3.52f
