* Whole filter with its ADC load; each deck adds a view of the control logic with its clock
* (logic_events.inc or logic_gates.inc), its inputs, rst_n and range_sel

.include spice/kolvi_biquad.spice
.include spice/kolvi.spice

.include benches/solver.inc

Xdut inp inn outp outn clk rst_n range_sel ready vdd 0 kolvi

* ADC sampling capacitors
Cadc_p outp 0 2p
Cadc_n outn 0 2p
