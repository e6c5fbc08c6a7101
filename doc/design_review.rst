Design review
=============

The plan was reviewed before any design work by reviewers who had not written it. They worked concrete
cases by hand at the worst corner and reported the faults that they could show. A second reading of the
plan added cases S1 to S3. The table keeps every case that held for the plan, its fix, and the test or run
that covers it now. Where that test doesn't exist yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The common-mode loop was positive feedback. A rise of the output common mode raised the CMFB
       control node, which pulled the first-stage outputs down through the PMOS loads and turned the
       second-stage PMOS further on, so the outputs ran to a rail at every corner.
     - serious
     - One inversion in the CMFB path. The divider drives an NMOS, and a PMOS diode mirrors its current
       into the steered half of the first-stage loads.
     - ``ota_loop`` prints ``cm_pm_deg`` only when the common-mode loop gain is negative at DC (row
       ``cm_pm``)
   * - R2
     - With C3 equal to Cu and CA equal to CB, integrator A swings 1.41 times the output at DC and 1.46 times
       near 490 Hz. At 1.2 Vpp that is about 0.44 V per side at ss 1.62 V, beyond the OTA's range.
     - serious
     - Integrator A scaled down by 1.46 (C3 and CA larger by that factor, bank likewise). The pole
       frequency, Q and DC gain do not move.
     - ``tests/test_capacitors.py`` reads the capacitors of the biquad netlist and fails when A's peak
       exceeds the output's; the full-scale run at ss (``make full-scale``) records both swings
   * - R3
     - The untrimmed offset entered the DC gain of the cutoff figure. The output offset is twice that of
       integrator A, about 2.4 mV rms, which is 0.21 dB of cutoff error per sigma.
     - serious
     - The DC gain is a slope on one sample, between 0 V and +100 mV. The offset is printed on its own.
     - rows ``passband``, ``passband_mismatch`` and ``output_offset``; ``tests/test_figures.py``
   * - R4
     - The start-up figure was judged against the run's own final value, so a bias stuck at zero current
       read as settled at once.
     - serious
     - The target current comes from an operating point forced live at the same corner and sample, and a
       bias that never reaches the band reads the whole run.
     - row ``startup`` and the planted fault ``tests/faults/startup_leg_cut.patch``
   * - R5
     - Phase margin was checked in ph2 only. In ph1 integrator B has a feedback factor of 0.96 against
       0.78, so an OTA with 62 degrees in ph2 had about 55 in ph1.
     - serious
     - ``ota_loop`` runs both phases, both ranges and both integrators, differential and common mode, and
       prints the worst case.
     - rows ``ota_pm`` and ``cm_pm``
   * - R6
     - The prefilter pole spread over 8 to 13 kHz with the kit's resistor and capacitor corners, and
       C1 loads it as 31 MOhm per side. With a small prefilter capacitor the passband gain fell by 0.4 to
       0.5 dB.
     - moderate
     - R C1 fs is held to 0.012 at ss, so the resistor is at most 300 kOhm per side with about 28 pF
       across the pair. The model carries the loaded prefilter at each corner.
     - row ``agreement`` (pending until the model exists)
   * - R7
     - In reset, shorting CA and CB let each OTA's input common mode follow its output. At ss the LVT pair
       starves below about 0.61 V, so the outputs could stay at vss.
     - moderate
     - Reset ties both summing nodes of each OTA to vcm (see S1 for the output side).
     - row ``powerup_cm``
   * - R8
     - No transistor bench changed mode, so range changes, reset release and ``ready`` went unjudged, and
       the first top cell lacked the ``ready`` port.
     - moderate
     - A ``sequence`` bench at every corner. The top cell has its final port list from the start.
     - row ``ready_margin``
   * - R9
     - An OTA with 70 dB at vcm and 60 dB at 0.4 V away gives HD3 near -70 dBc at full scale, short of the
       THD budget.
     - moderate
     - A gain flatness bound of 1.2e-4 on abs(1/A(vcm +- 0.3 V) - 1/A(vcm)), from a DC output sweep in
       ``ota_ac``, which the THD model is fitted from.
     - ``ota_ac`` prints ``flatness``; row ``thd`` (pending until the model exists)
   * - S1
     - Shorting CA and CB in reset ties all four OTA outputs to vcm through the summing-node switches.
       During a slow supply ramp at ss the second stages are off while the input pairs are starved, and
       four output sinks can pull more than the vcm divider (about 360 kOhm a side) can source, so vcm and
       the outputs collapse together.
     - serious
     - Reset ties the summing nodes to vcm and shorts each OTA's two outputs to each other. CA and CB are
       still emptied differentially, vcm drives only gates, and the CMFB keeps setting the output level.
       The case held in simulation. ``signoff sim`` of ``powerup`` at ss 1.62 V 0 C, on a copy with CA
       and CB shorted as in the planted fault below, read 783 mV, with both outputs near 27 mV at the end
       of the 1 ms ramp (schematic). The same run on the design reads 0.4 mV.
     - row ``powerup_cm`` and the planted fault ``tests/faults/reset_shorts_ca_cb.patch``
   * - S2
     - ``cm_error_mv`` as output common mode less vcm, with only a maximum, passes a collapsed output
       (about -810 mV), and passes again when vcm collapses with the outputs.
     - serious
     - ``cm_error_mv`` is the largest absolute distance of either OTA's output common mode from VDD/2,
       over both supply ramps.
     - row ``powerup_cm``; ``tests/test_figures.py``
   * - S3
     - After a change from 250 Hz back to 1 kHz the integrators keep their charge, so a ready count
       sized for a reset release is too long for the ``ready_margin`` row, and a shorter count raises
       ``ready`` about 1.4% away from the final value after an input step.
     - moderate
     - The control logic must pulse ``int_rst`` at every range change and start the new range's count
       when it is released, so every count covers settling from empty integrators.
     - row ``ready_margin``
   * - R10
     - The Miller capacitors were 44.7 um squares (4 pF). The kit's MIM generator draws at most 30 um a
       side and clamps a larger value without a warning, so a drawn 4 pF would come out as 1.8 pF and
       the schematic would no longer describe the layout.
     - serious
     - Each Miller capacitor is four 1 pF units of 22.36 um, listed as four instances in the schematic
       and drawn as four generator cells. The value stays at 4 pF a side (93.6 deg of phase margin at
       ss on the schematic with the units, ``ota_loop``).
     - ``lvs`` of ``signoff/kolvi_ota.toml`` compares the drawn units with the schematic's
   * - R11
     - The input pair was two single 20/2 devices, which can't be placed in common centroid, so a
       gradient across the pair turns straight into offset.
     - serious
     - Each side is four 5/2 units, placed ABBA over BAAB with a dummy at each end of both rows, in the
       schematic and the layout alike.
     - ``lvs`` of ``signoff/kolvi_ota.toml``; ``make mismatch`` records the output offset
   * - R12
     - The nulling resistors were ``sky130_fd_pr__res_high_po`` with w = 0.35. The generator exists only
       as ``sky130_fd_pr__res_high_po_0p35`` and extraction names the device so, so LVS would compare
       unlike devices. The 0p35 model also reads about 37 kOhm for l = 32 um against 32 kOhm.
     - serious
     - The schematic uses ``sky130_fd_pr__res_high_po_0p35`` with l = 32 um. ``ota_ac`` and ``ota_loop``
       were rerun at ss: 90.0 dB, 0.94 MHz, 93.6 deg differential and 89.1 deg common mode.
     - rows ``ota_gain``, ``ota_pm`` and ``cm_pm``; ``lvs`` of ``signoff/kolvi_ota.toml``
   * - R13
     - The output steps by about 9 mV differential at the start of ph1 at ss, when C2 and C4 connect
       to it, and settles within a few microseconds. An ADC that samples early in the phase reads the
       step.
     - minor
     - The ADC samples late in the phase. The step and its settling at ss are in the design notes; the
       datasheet will give the valid sampling window.
     - ``sampling`` bench (a record, not a row)
   * - R14
     - At ss 1.62 V 0 C the input pair has only 0.22 V across it (first-stage output 0.52 V, tail
       0.30 V), so mismatch or a crossing of the corners could push it out of saturation.
     - moderate
     - The headroom is recorded over mismatch and at the crossings of the supply, temperature and
       passive corners, on the extracted OTA. The least was 0.236 V at ss 1.62 V 0 C with low
       resistors and capacitors, and over 30 samples at tt it spread by 1.6 mV (sigma), so mismatch
       takes a few mV of an estimated 0.1 V margin over the weak-inversion saturation voltage (about four thermal voltages).
     - ``make crossings`` (``doc/crossings.md``) and ``make mismatch`` (``doc/mismatch.md``)
   * - R15
     - ``ota_ac`` and ``ota_loop`` tie ``ctrl`` and read ``tail`` and ``d1p``. Under a layout fault
       signoff reaches only the nets labelled in the top cell, so such a probe would become an ngspice
       error and void the run, and a void run is no catch.
     - moderate
     - ``ctrl``, ``tail``, ``d1p`` and ``d1n`` are labelled on metal in the OTA's top cell.
     - the layout fault of ``signoff/kolvi_ota.toml`` fails on its own item
   * - R16
     - One ``ready_margin`` figure for three events lets a wrong count pass. A 432-clock count in both
       ranges leaves a worst margin of 230 us, and a 112-clock count passes if only the largest margin
       is printed. A ``ready`` left high while ``int_rst`` empties the integrators is never looked at,
       and neither a release with ``range_sel`` high nor an ``rst_n`` pulse while running is ever run.
     - serious
     - ``sequence`` prints ``ready_margin_us`` once per event and signoff judges each against both
       bounds. ``ready`` is read with the output, from the assertion of ``int_rst`` on. A ``ready``
       high before settling reads negative, and one that never rises in its segment reads more than
       1000 us. The logic bench adds a release with ``range_sel`` high and an ``rst_n`` pulse while
       running.
     - row ``ready_margin``, row ``logic_bench``; ``tests/test_figures.py``
   * - R17
     - At 250 Hz the output comes within 0.01% of its final value only 8.6 ms after the release. A
       segment that ends at 7 ms leaves it 0.045% off, which moves the 0.1% band and the margin by
       0.34 ms.
     - moderate
     - Each segment lasts at least 2.2 ms (1 kHz) or 8.6 ms (250 Hz) past the release and past a
       ``ready`` that rises inside the window, and its final value is the mean of its last four
       readings.
     - row ``ready_margin``
   * - R18
     - The logic's gate-level netlist runs in every whole-filter bench and could take the CPU per ms
       of circuit from 27 s to 70 or 95 s, so ``range250`` (26 ms) would need 30 to 41 minutes.
     - moderate
     - A 0.5 ms ``supply`` run with the netlist was timed: 100 s of CPU at tt (commit 075a2be) with
       device bypass and both clock edges written out as breakpoints, which the flops need, about
       200 s per ms of circuit against 27 s without the logic, far more than the case feared.
       ``range250`` is three runs side by side, each from the release of reset (0 V, +100 mV, tone),
       so its longest run is 10 ms, and ``sequence`` and ``range250`` have 150-minute limits. The
       clean-clone CI took 97 minutes at commit 03c2506, so the CI time stands open in
       ``signoff/pending``.
     - CPU times in the README
   * - R19
     - ``passband``, ``range250`` and ``agreement`` read the tone over one period since the runs were
       shortened, while the specification measures it over two periods after 1.5 ms of settling. The
       rows judged another measurement than the specification's.
     - serious
     - Two periods again in all three, with the runs as long as that needs (6.5 ms, 14 ms for the
       tone of ``range250``, 3.75 ms). The CPU comes from the logic instead (R20).
     - rows ``passband``, ``passband_tt``, ``passband_mismatch``, ``range250_tt`` and
       ``agreement``; ``tests/test_figures.py``
   * - R20
     - The logic's 1,356-transistor netlist ran in every whole-filter bench, about 200 s of CPU per
       ms of circuit against some 30 s for the analog blocks, so CI took 97 to 115 minutes on 8 cores
       and could not finish on 2.
     - serious
     - An event view of ``kolvi_ctrl`` (the flow's netlist in Icarus through ``d_cosim``, behind
       bridges and transistor copies of its output buffers) runs in every whole-filter bench but
       ``supply`` and ``powerup``, which keep the transistor netlist. ngspice lowers trtol to 1
       for any XSPICE device, which doubled the time points, so the event decks set ``xtrtol=7``.
       The logic bench runs the RTL and the flow's netlist through the same checks.
     - CPU per ms of each view and CI's time in the README; rows ``logic_bench`` and
       ``logic_reset``; ``tests/test_decks.py``
   * - R21
     - The 250 Hz settling moved by up to 700 us with the stepping of the bench clock's edges, so
       the ready margins carried an error as large as the count's 400 us.
     - serious
     - ``make convergence`` runs ``passband`` and ``sequence`` at tt under CI's options and under
       reltol 1e-4 with default abstol and chgtol. Device bypass had moved fc_error_db by 0.005 dB
       and left a ragged tail, so the event view turns it off. The counts are centred on the
       transistor crossings at tt, ss and ff (137 and 453 periods).
     - ``doc/convergence.md``; row ``ready_margin``; ``tests/test_logic.py``
   * - R22
     - The datasheet mixed figures from five runs, some without the logic in the top.
     - minor
     - Every whole-filter figure of the datasheet and the README names the clean-clone run that
       made it. ``make response``, ``make thd-transistors`` and ``make mismatch`` were run again on
       the design as it stands, and an older record says so with its commit.
     - the datasheet's run list
   * - R23
     - After the power-up release the output settled later than after a range change, with a
       second lobe of 0.33% at tt against 0.17% and a ragged tail, which left the release margin at
       tt at 109 us.
     - serious
     - The cause was numerical. With bypass off the release and the change back settle in the same
       1647.9 us at tt, and none of the probed slow nodes (``vcm``, the bias outputs, the start-up
       node, the CMFB controls) moves at the release more than at the change back. No longer reset
       is needed.
     - row ``ready_margin``; the slow nodes saved in ``sequence``; ``doc/design_notes.md``
   * - R28
     - The transistor THD record opened its window 1.5 ms after the tone started, when the tone's
       onset was still about -60 dB of it.
     - moderate
     - The window opens 3.2 ms after the tone starts and the record was renewed. The model's terms
       were run one at a time from each corner's fit and set against it. The transistors' H5 comes
       from a mechanism the model lacks, and the model reads 9.2 dB high to 12.4 dB low.
     - ``doc/thd_transistors.md``, ``doc/model.md``; ``tests/test_model.py``
   * - R29
     - ``make`` on a fresh clone ran ``signoff sim`` before anything had drawn the OTA, and every
       bench but ``startup`` stopped.
     - moderate
     - ``make`` builds the OTA's layout, the flow and the event view before it simulates, and runs
       every bench of the rows at tt.
     - the README's two commands, each run on a fresh clone
   * - R24
     - A second bank of plain multiples of CA and CB misses the 100 Hz cutoff by 0.34 dB before any
       other error.
     - serious
     - No longer arises. The 100 Hz range has no bank of its own (R32).
     - none needed
   * - R25
     - No 100 Hz count may fit the 0 to 1000 us window, because the output crosses the 0.1% band
       moving only 0.039% per ms and reads once every 156 us.
     - serious
     - The numerics are shown first (``make convergence`` with a 100 Hz bench), the 100 Hz count is
       its own in periods of ``clk``, centred on the transistor crossings at tt, ss and ff on the
       grid of the 100 Hz readings, and the 100 Hz events are judged by their own row.
     - row ``ready_margin_100`` (``sequence100``); ``doc/convergence.md``; ``tests/test_logic.py``
   * - R26
     - The 100 Hz runs do not fit CI's aim.
     - serious
     - The 100 Hz events run in ``sequence100``, one run a corner, and the CPU time of each 100 Hz
       run was measured before its limit was set. CI's time stands in ``signoff/pending`` while it is
       over its aims (R30, R36).
     - CI's CPU time in the README
   * - R27
     - ``ota_loop`` runs two capacitor sets, and a third bank at the full clock would be the worst case.
     - moderate
     - No longer arises. The 100 Hz range uses the 1 kHz capacitors, which ``ota_loop`` already runs.
     - none needed
   * - R30
     - CI was over its CPU budget before the 100 Hz range, about 55 of its 196 minutes in ``powerup``
       with the logic's transistors and that row's planted fault.
     - serious
     - ``powerup`` ran with each view at tt, ss and ff, at the full and half time step, and the
       transistors' fast ramp at a quarter of it. After the 1 ms ramp the views agreed within 0.17 mV
       at every corner and step, so that ramp runs as events. After the 10 us ramp the transistors'
       own figure moved by 0.5 mV with the step, so that 0.21 ms run keeps them. The 0 V level is read
       from the tone window's mean in ``passband``, ``range250`` and ``range100``, and the bypass
       gate's fault is caught on the prefilter alone. The whole-filter rows simulate the extracted
       clock generator and prefilter with each resistor chain's capacitance moved to the chain's
       ends (``layout/lump_chains.py``), which cost no more than their schematics in 0.5 ms runs side
       by side. CI stands in ``signoff/pending`` with the figures of the runs at commits a68cada, ba0d37a and
       013e49f.
     - ``doc/powerup_views.md``; ``doc/design_notes.md``; CI's CPU time in the README
   * - R31
     - The transistor THD record is set by the time step, and the model's THD by its fit's resolution.
     - moderate
     - ``make thd-transistors`` runs every corner under trtol 1 and under trtol 1 with reltol 1e-4, and a
       corner's row keeps the looser setting only where THD, H3, H5 and H7 each move less than 1 dB.
       The control logic is held in the 1 kHz range by sources (``benches/logic_fixed.inc``),
       because the event view's Icarus shim voids a run whenever ngspice takes back a time point.
       The tight setting of ``make convergence`` sets ``xtrtol=1`` too. The model fits the sampling
       branch's distortion from six held levels under reltol 1e-4 and trtol 1, resolved to -137 dBc
       or below at every corner, and ``doc/model.md`` says what it lacks where it stays more than
       6 dB from the transistors. The record at commit 90c7089, all four leaves extracted, took the
       tight setting at every corner, since the two settings disagreed by more than 1 dB at each;
       no tighter setting shows the tight one converged. The model lies 18.6 and 10.4 dB below the
       transistors at tt and ss and 1.0 dB above at ff.
     - ``doc/thd_transistors.md``; ``doc/model.md``; ``tests/test_thd_record.py``,
       ``tests/test_sampling_branch.py``
   * - R32
     - A third capacitor bank at the full clock cannot fit CI or the area budget.
     - serious
     - The 100 Hz range is the 1 kHz range slowed ten times: the 1 kHz capacitors at a 6.4 kHz
       ``clk_filter`` from ``kolvi_ctrl``, and a prefilter section of nine times the resistance
       shorted by a gate in the other ranges, which moves the prefilter's pole to about 1 kHz.
     - rows ``range100_tt`` and ``ready_margin_100``; the model's 100 Hz figures
   * - R33
     - The prefilter cannot be drawn or pass LVS as its schematic stands (59 um MIM squares).
     - serious
     - ``layout/kolvi_prefilter.tcl`` draws the differential capacitor as sixteen 29.5 um units in a
       four by four array whose top plates alternate like a chessboard, one instance each in the
       schematic, and the two legs' 82 resistor segments interleaved in one row with a dummy at each
       end. The estimated loads left the schematic, and the wire to the biquad moved to the top.
     - LVS and row ``prefilter_pole`` of ``signoff/kolvi_prefilter.toml``; planted fault
       ``prefilter_bypass_gates_swapped`` (LVS and ``prefilter_pole``)
   * - R34
     - The planted start-up fault stops failing once the bias is drawn.
     - serious
     - The fault straps the injector's gate to the vdd track in ``layout/kolvi_bias.tcl`` and rebuilds
       the layout (``build = "make layout"``), in ``signoff/kolvi_bias.toml`` and in
       ``signoff/kolvi.toml``. Every fault that changes a drawn leaf does the same.
     - rows ``bias_startup`` and ``startup`` under the planted start-up fault
   * - R35
     - The clock generator's row of kit cells has no well tap.
     - serious
     - ``layout/kolvi_clkgen.tcl`` places the kit's cells from their GDS in one row with
       ``sky130_fd_sc_hd__tapvpwrvgnd_1`` at each end and on each side of the middle inverter, the two
       phase paths mirrored about it.
     - LVS of ``signoff/kolvi_clkgen.toml``; planted fault ``clkgen_gap_resistor_shorted`` (LVS)
   * - R36
     - The 100 Hz benches still see every edge of the 64 kHz bench clock, so a 100 Hz ms costs about
       0.3 of a 1 kHz ms, not 0.1.
     - serious
     - The 100 Hz runs were timed before their limits were set, and the CPU comes from the tone
       window's mean. A sine bench clock was tried and halved the time points, but the logic then saw
       its edges up to 2 us late. In the clean-clone CI at commit a68cada ``sequence100`` took 18
       CPU-minutes a corner, and ``range250`` and ``range100`` 43 together, and CI's time stands in
       ``signoff/pending``.
     - CI's CPU time in the README; ``doc/design_notes.md``
   * - R37
     - The prefilter's bypass gate is in the signal path of the two signed-off ranges, and a minimum gate
       gives -69 dBc of HD3 at full scale.
     - serious
     - Four 12.5/0.15 LVT nfets and eight 25/0.35 LVT pfets a side, 73 Ohm of spread over vcm +- 0.3 V
       at ss (HD3 near -118 dBc). The model's sampling branch is fitted with the gate in place.
     - ``bypass_gate`` bench; row ``thd``; planted fault ``prefilter_bypass_gates_swapped`` (LVS
       and row ``prefilter_pole`` on the drawn prefilter alone)
   * - R38
     - The 100 Hz count cannot be the 1 kHz count in filter periods, and a clock select clocked by
       clk/10 would leave a flop untimed.
     - serious
     - The 100 Hz count is its own in periods of ``clk``, with an 11-bit timer. Every flop, the
       divider and the clock select included, runs on ``clk``, the passed clock goes through the kit's
       clock gate, and the constraints name both range pins.
     - rows ``ready_margin_100``, ``logic_bench`` and the ``logic_*`` slack rows
