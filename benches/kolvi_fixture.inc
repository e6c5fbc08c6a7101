* Whole-filter fixture shared by the benches of the top cell

.include benches/kolvi_top.inc

* input common mode from cm_start to VDD/2 by tcm, then +step DC from time 0 and a tone of peak
* step from tstart
Vcm_in cm_in 0 pwl(0 {cm_start} {tcm} {vdd/2})
Vstep_p step_p cm_in pwl(0 {step/2} {tstart} {step/2} {tstart+1u} 0)
Vstep_n step_n cm_in pwl(0 {-step/2} {tstart} {-step/2} {tstart+1u} 0)
Vtone_p source_p step_p sin(0 {step/2} {ftone} {tstart})
Vtone_n source_n step_n sin(0 {-step/2} {ftone} {tstart})
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* range code, levels in V
Vrange1 range_sel1 0 {sel1}
Vrange0 range_sel0 0 {sel0}
