Design review
=============

The plan was reviewed before design work started, by reading it and by
working concrete cases by hand and with numpy. A second reading of the plan
and the specification added four cases (R1 to R4). The table keeps each
failing case, its severity, the fix that the design carries, and the test or
run that covers it. "Built" means that the test or run exists in this
repository and runs in CI; "later" means that it waits for the part named,
and the item stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A band covering 1.3 steps at tt keeps only 1.14 steps at ss, where the
       cmim bank step grows 10 % and the MOS varactor span shrinks 4 %: 14 %
       overlap against 30 %.
     - high
     - 5-bit bank of about 20 MHz a step, each band covering about three
       steps over the tuning window.
     - Built: the ``vco`` bench prints ``overlap_pct`` over every adjacent
       pair at tt, ss and ff. Later: the crossing of cap_wcs with mos ff.
   * - 2
     - N = 29, K = 55050 at tt: a plain successive approximation keeps the
       band below the target, whose top is under the target, so vtune rails
       and the fault rises. About a third of all K fail so.
     - high
     - Each window is compared with the target less half a band step, so the
       search ends on the band nearest the target and vtune near mid-window.
     - Later: the logic bench on the model, targets at 0.1, 0.5, 0.7 and 0.95
       of a step. The ``loop`` bench picks its preset band by the same rule.
   * - 3
     - The modulator's noise alone gives 1.55 ps rms with the third pole at
       100 MHz, against 1.5 ps.
     - high
     - Filter placed for the modulator: zero 0.11 MHz, third pole near
       6.5 MHz (R1 16 kohm, C1 87 pF, C2 0.85 pF, R3 17 kohm, C3 1.45 pF
       with the varactor).
     - Later: ``model.rj_ps`` from the modulator's own sequence at every
       corner, and a test of the budget code on a plain MASH-3 sequence.
       Built now: the bit-exact modulator model that the budget will use is
       checked against the RTL.
   * - 4
     - The trim holds icode times Kvco, not Icp R1 Kvco: at ss bandwidth
       reaches 3.9 MHz, at ff N = 30 it falls to 1.45 MHz.
     - high
     - Pump unit current from 0.2 VDD across rppd, eight monitor windows a
       tap, band search centring vtune, Kvco taken at the lock vtune.
     - Later: ``model.bw_mhz`` and ``model.peaking_db`` after trim at every
       corner and at the crossings.
   * - 5
     - A model stepping at the reference rate passes divider edges through an
       adc_bridge and so makes them up to 8 ns late.
     - high
     - Averaged phase-domain model; no divider edge crosses an adc_bridge.
     - Later: an open-loop model run reads a 100 ps offset back within 5 ps,
       and ``loop.step_error_pct`` at every corner.
   * - 6
     - A 50 kHz drift test over 32 cycles rejects a locked fractional loop in
       81 % of windows.
     - high
     - Lock judged on the mean time error of the last 128 cycles (within
       50 ps) and the difference of its halves' means (under 10 ps).
     - Built: known-answer tests of the lock measurement on a locked
       behavioural run at fraction 0.34375, and on the same run with a
       100 kHz/us ramp added, which must fail.
   * - 7
     - The reference stops in lock: dn stays set, vtune runs to the rail and
       no flag rises, because every flag runs on the reference.
     - high
     - Watchdogs on div32 and on the reference disable the pump and raise
       "reference lost".
     - Later: a logic-bench case and a model run with the reference stopped
       for 5 us.
   * - 8
     - A ratio step written in mid-window makes the monitor flag a settled
       loop.
     - high
     - Every accepted write restarts the window, lock_detect ignores the
       monitor for that window, and a monitor flag relocks without
       recalibrating.
     - Later: model runs with 0.25 steps written at 0.1, 0.5 and 0.9 of a
       window.
   * - 9
     - Kit flip-flops make the reset overlap 0.30 to 0.40 ns, so 12 %
       pump mismatch at the edge of the window exceeds 50 ps.
     - medium
     - Overlap budgeted from the Liberty, pump mismatch held within 5 % over
       vcp 0.3 to 0.9 V, dummy branch held at vcp by an amplifier.
     - Built: the ``pfd`` bench prints the overlap (349 ps at tt, 491 ps at
       ss) and the ``cp`` bench the mismatch over vcp 0.3 to 0.9 V, held at
       5 % by the row ``cp_mismatch`` at every corner. Later: the ``pfdcp``
       bench with mismatch samples at every corner.
   * - R1
     - A ratio step of 0.25 in lock moves vtune out of the tuning window when
       calibration left it high, so the pump's mismatch and the trim's
       secant no longer hold while lock stays asserted.
     - high
     - The sequencer stores the calibrated ratio and the measured Kvco,
       predicts vtune on every accepted write and recalibrates when the
       prediction leaves 0.3 to 0.9 V. The case holds for the design: in the
       ``vco`` bench at tt, band 15 reaches 3.692 GHz at vtune 0.9 V, short of
       the 3.705 GHz or so that a 0.25 step from vtune 0.7 V asks.
     - Later: the logic bench with writes that push vtune out of the window,
       and bandwidth, peaking and static phase error at both window ends.
   * - R2
     - A ratio write during the band search keeps the bits decided for the
       old target, so the search ends a band short and the fault rises.
     - high
     - Any accepted N or K write during calibration or first lock restarts
       the band search from its first bit.
     - Later: logic-bench cases with writes during the search and the trim.
   * - R3
     - lock_detect judges pulse length only by sampling at the reference
       delayed 1.2 ns, so it misses long dn pulses when the divider leads.
     - high
     - The detector gives div_late, the divider delayed by an identical
       1.2 ns chain, and lock_detect samples dn with it.
     - Built: ``div_late`` in the pfd cell, an identical delay line, 1.23 ns
       at tt in the ``pfd`` bench. Later: lock_detect tested with real
       detector pulses for both signs of phase error.
   * - R4
     - In the two-run method the lock rows read only the settling run, so a
       transistor divider that miscounts or a reversed tuning polarity still
       passes.
     - high
     - ``loop.locked`` is 1 only where the settling run locks and the
       transistor run shows every expected count and a correction of the
       right sign; a missing result gives 0.
     - Built: the ``loop`` bench prints ``count_errors`` and
       ``correction_ok``, held at every corner by the project's own rows
       ``loop_counts`` and ``loop_correction``, and ``locked`` requires both.
