# Input network: coupling capacitors in 30 um units

## Symptom
The input network's coupling capacitors were four cap_cmim devices of 182.6 by 182.6 um a side (about 200 pF), six times the largest device that the kit's Magic generator draws, and with them the macro's MIM came to about 299,000 um2, 1.7 times the kit's recommendation of 174,800 um2 for a whole chip (rule MIM.gR).

## Cause
The coupling was sized for a high-pass corner far below the band, with no area limit in mind. The corner only has to stay at or under 20 MHz with a 50 ohm source a side at every corner.

## Fix
Each side is now 72 units of 30 by 30 um (97.6 pF nominal), written as repeated instances so that LVS compares unit with unit, and the centre tap keeps 2 units. AC runs of the schematic network with a 50 ohm source a side, corner read against the passband, gave 16.3 MHz at tt, 14.3 MHz at ss_cold and 18.96 MHz at ff_cold (low capacitance and resistance); 70 units gave 19.5 MHz at ff_cold, too close to the limit. The macro's MIM is now 149,251 um2: input 129,600 plus centre tap 1,800, tiles 11,796, ladder 5,400, bias 625 and clock 30.

## Check
The drawn network (`layout/nik_input.tcl`, 607.2 by 262.4 um) with `signoff run signoff/nikspread_input.toml`: DRC clean, LVS match (148 devices), input_corner from the extracted network 16.2 MHz at tt, 14.1 at ss_hot and ss_cold and 18.8 MHz at ff_cold, input_noise 42.2 to 49.4 uV. On the schematic, common_noise of the macro configuration came to 43.7 uV at tt, and macro_tone at tt gave 25.8 and 29.2 counts of fundamental against 27.3 and 30.2 before (the tone near 40 MHz now sits closer to the corner), residuals of 1.53 and 2.69 counts and 2.97 to 2.99 mW, all within their rows.
