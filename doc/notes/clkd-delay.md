# CLKD too late at typical

## Symptom
The first whole-macro run at tt showed CLKD rising 1.31 to 1.34 ns after the falling edge of CLK, against the planned 0.8 ± 0.3 ns.

## Cause
The delay was an rhigh resistor into a MIM capacitor, driven from the clock receiver. The receiver was small and loaded by both the trunk driver and the RC line, and rhigh rises by several percent at 0 C on top of its wcs spread. A scratch deck of nik_clock with 16 leaf drivers gave 1.32 ns at tt and 1.99 ns at ss, 1.08 V, 0 C.

## Fix
The receiver was doubled (4 µm PMOS, 2 µm NMOS) and the delay resistor moved to rppd (0.5 by 16 µm) with a 5.5 by 5.5 µm MIM capacitor. The same scratch deck then gave 0.72 ns at tt, 1.00 ns at ss_hot, 1.05 ns at ss_cold and 0.53 ns at ff_cold. These figures are from the schematic of nik_clock alone with estimated leaf loads, not from a project bench. The setup margin at the counter in the whole macro is still to be measured, because the macro_dc measurement script is not in place yet.
