* Whole filter with its ADC load; each deck adds a view of the control logic with its clock
* (logic_events.inc or logic_gates.inc), its inputs, rst_n and the range pins

* Decks include the logic's view ahead of this file. With the transistor view after it, a 0.5 ms
* supply run at tt took 25 Newton iterations a time point against 8, and five times the CPU.

.include spice/kolvi_biquad.spice
.include spice/kolvi.spice

.include benches/solver.inc

Xdut inp inn outp outn clk rst_n range_sel1 range_sel0 ready vdd 0 kolvi

* ADC sampling capacitors
Cadc_p outp 0 2p
Cadc_n outn 0 2p
