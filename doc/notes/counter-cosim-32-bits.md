# COUNT stuck at zero in the co-simulated macro

## Symptom
In the first whole-macro run, COUNT[6:0] stayed at 0 V through the run, although the decisions on D[63:0] changed with the input level as expected.

## Cause
The counter RTL took the decisions as one 64-bit input port. The Icarus shim of ngspice's d_cosim passes at most 32 bits for each port, so bits 32 to 63 were lost. A small deck with ideal drives on one 64-bit port gave the same result, while the same module with two 32-bit ports counted correctly. A missing `timescale` in a probe module also froze its outputs, because the shim then runs Verilog time in seconds.

## Fix
`nik_counter` now takes the decisions as two 32-bit ports (`d_high`, `d_low`) and joins them inside. The bridge vector in `nikspread` is unchanged, because it already lists D63 down to D0. Every RTL file keeps its `timescale 1ns / 1ps` line.
