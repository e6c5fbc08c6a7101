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
     - row ``ready_margin`` (pending until the control logic exists)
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
     - row ``ready_margin`` (pending until the control logic exists)
