* Solver options of the whole-filter benches; each view of the logic sets device bypass itself

* KLU and looser charge and current tolerances take about a quarter off the CPU time of a
* whole-filter run, and doc/convergence.md holds its figures against tight tolerances. KLU needs its
* own line: written on one line with the tolerances it moved fc_error_db by 0.05 dB at ss.
.options klu
.options abstol=1e-11 chgtol=1e-13
