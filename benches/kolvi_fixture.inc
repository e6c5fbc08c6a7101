* Whole-filter fixture shared by the benches of the top cell

.include benches/kolvi_top.inc

* input common mode from cm_start to VDD/2 by tcm, then 0 V, +step DC and a tone of peak step,
* each for tsettle
Vcm_in cm_in 0 pwl(0 {cm_start} {tcm} {vdd/2})
Vstep_p step_p cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {step/2} {2*tsettle} {step/2} {2*tsettle+1u} 0)
Vstep_n step_n cm_in pwl(0 0 {tsettle} 0 {tsettle+1u} {-step/2} {2*tsettle} {-step/2} {2*tsettle+1u} 0)
Vtone_p source_p step_p sin(0 {step/2} {ftone} {2*tsettle})
Vtone_n source_n step_n sin(0 {-step/2} {ftone} {2*tsettle})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

Vrange range_sel 0 {range_level}
