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
     - Built: the ``logic`` bench's cold starts at N = 28, 29 and 30 with
       targets at 0.1, 0.5, 0.7 and 0.95 of a step and the band tables of
       tt, ss and ff, each landing vtune within 1/3 to 2/3 of VDD. The
       ``loop`` bench picks its preset band by the same rule.
   * - 3
     - The modulator's noise alone gives 1.55 ps rms with the third pole at
       100 MHz, against 1.5 ps.
     - high
     - Filter placed for the modulator: zero 0.11 MHz, third pole near
       6.5 MHz (R1 16 kohm, C1 87 pF, C2 0.85 pF, R3 17 kohm, C3 1.45 pF
       with the varactor).
     - Built: ``model.rj_ps`` with the modulator's share from its own
       sequence through the model's loop response at every corner, and tests
       of the budget code against closed forms for a plain MASH-3 sequence
       and for the specified NTF.
   * - 4
     - The trim holds icode times Kvco, not Icp R1 Kvco: at ss bandwidth
       reaches 3.9 MHz, at ff N = 30 it falls to 1.45 MHz.
     - high
     - Pump unit current from 0.2 VDD across rppd, eight monitor windows a
       tap, band search centring vtune, Kvco taken at the lock vtune. Later:
       the varactor in two halves whose gates sit at vdd and 0.6 vdd, so
       Kvco at vtune 0.35 and 0.85 V stays at 0.7 or more of mid-window.
     - Built: ``model.bw_mhz`` and ``model.peaking_db`` after trim at every
       corner, and the rows ``bandwidth_window_low``, ``bandwidth_window_high``
       and ``peaking_window``: the same trim with lock moved by ratio writes
       to vtune 0.35, 0.6 and 0.85 V (``model.bw_window_min_mhz``,
       ``bw_window_max_mhz``, ``peaking_window_db``). With the single
       varactor they were unmet at every corner (least 0.95 to 1.48 MHz);
       with the split varactor the model bench at tt, ss and ff reads a
       least bandwidth of 1.59 MHz (doc/notes/bandwidth-window.md). The
       model bench in ``make crossings`` ran with the single varactor only
       (1.10 MHz at slow-cold, met at fast-hot).
   * - 5
     - A model stepping at the reference rate passes divider edges through an
       adc_bridge and so makes them up to 8 ns late.
     - high
     - Averaged phase-domain model; no divider edge crosses an adc_bridge.
     - Built: an open-loop model run reads the offset back (0.44 ps error at
       tt), and ``loop.step_error_pct`` at every corner.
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
     - Built: logic-bench cases for a stopped reference and a stopped div32,
       and the ``model`` bench's run with the reference stopped for 5 us in
       lock.
   * - 8
     - A ratio step written in mid-window makes the monitor flag a settled
       loop.
     - high
     - Every accepted write restarts the window, lock_detect ignores the
       monitor for that window, and a monitor flag relocks without
       recalibrating.
     - Built: logic-bench steps at 0.1, 0.5 and 0.9 of a window, and the
       ``model`` bench's steps deck.
   * - 9
     - Kit flip-flops make the reset overlap 0.30 to 0.40 ns, so 12 %
       pump mismatch at the edge of the window exceeds 50 ps.
     - medium
     - Overlap budgeted from the Liberty, pump mismatch held within 5 % over
       vcp 0.3 to 0.9 V, dummy branch held at vcp by an amplifier.
     - Built: the ``pfd`` bench prints the overlap (349 ps at tt, 491 ps at
       ss) and the ``cp`` bench the mismatch over vcp 0.3 to 0.9 V, held at
       5 % by the row ``cp_mismatch`` at every corner. Built: the ``pfdcp``
       bench with ten mismatch samples at every corner, worst over vcp 0.3,
       0.6 and 0.9 V.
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
     - Built: logic-bench writes that must not and must recalibrate, and
       static phase over vcp 0.3 to 0.9 V in the ``pfdcp`` bench. Later:
       bandwidth and peaking with lock at both window ends.
   * - R2
     - A ratio write during the band search keeps the bits decided for the
       old target, so the search ends a band short and the fault rises.
     - high
     - Any accepted N or K write during calibration or first lock restarts
       the band search from its first bit.
     - Built: logic-bench cases with writes during the search and the trim.
   * - R3
     - lock_detect judges pulse length only by sampling at the reference
       delayed 1.2 ns, so it misses long dn pulses when the divider leads.
     - high
     - The detector gives div_late, the divider delayed by an identical
       1.2 ns chain, and lock_detect samples dn with it.
     - Built: ``div_late`` in the pfd cell, an identical delay line, 1.23 ns
       at tt in the ``pfd`` bench. Built: the logic bench drives lock_detect
       with 3 ns pulses of either sign and 0.3 ns short ones.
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

Review of the first transistor loop
-----------------------------------

The first closed loop on transistors was read at a design review: the leaf
netlists, the benches, the loop bench's two runs at tt, ss and ff from a CI
run, and the design notes. Sizes were checked by hand from the device lines.
L4 and L6 belong to the divider and were built with the prescaler's layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The oscillator's 2.6 mA tail mirrors a 10 uA diode with no filter, so
       the mirror's noise reaches the tank; at 55 kHz/uA of pushing that
       alone is about 1.5 ps through the loop.
     - high
     - 250 kohm rppd and 20 pF cap_cmim on the tail gate, 2.7 pF on pbias.
       Twice the minimum core length does not fit the tank's range
       (``doc/notes/vco-tail-noise.md``).
     - Built: the ``vco`` bench prints the pushing from a small tail step,
       and the jitter budget's oscillator term comes from .noise at the
       cycle's bias points and the impulse sensitivity, printed by the
       ``model`` bench beside every other source.
   * - L2
     - The pump's up and down charges part by 4 to 5 % at vcp 0.3 and 0.9 V,
       which folds the modulator's noise into the loop band.
     - high
     - Calibration lands vtune within 1/3 to 2/3 of VDD; recalibration only
       outside 1/4 to 3/4.
     - Built: the logic bench's cold starts check the landing window; the
       ``pfdcp`` bench prints the asymmetry and static phase at vcp 0.3, 0.6
       and 0.9 V at every corner with mismatch; the budget's fractional spur
       takes the measured asymmetry.
   * - L3
     - The detector's bench loaded it with 2u gates where the pump's switch
       drivers hang.
     - medium
     - ``pfd.sp`` drives the real pump with its bias into the real filter.
     - Built: the ``pfd`` bench, and the ``pfdcp`` bench with real
       detector, pump and filter.
   * - L4
     - The converter's delay follows the modulus pattern through its
       AC-coupled self-biased inverter.
     - medium
     - DC-coupled converter: the input pair steers its tail into two PMOS
       diodes, which are copied onto one node by a PMOS and an NMOS mirror,
       and two inverters follow.
     - Built: the ``divider`` bench's pattern run (ratio 28, then S
       alternating between 0 and 3) prints ``div_delay_spread_ps``. It was
       8.72 ps with the AC-coupled converter at tt and is 0.56 ps at tt,
       0.42 ps at ss and 0.56 ps at ff with the DC-coupled one.
   * - L5
     - The oscillator bench loaded vcobuf with 4u gates and fed an ideal
       bias current, flattering range and gain.
     - medium
     - The ``vco`` bench loads vcobuf with the real prescaler and div32 and
       takes its currents from the bias cell.
     - Built: the ``vco`` rows at every corner.
   * - L6
     - One minimum-size reference diode sets the prescaler's clock devices at
       50:1.
     - medium
     - Reference diodes of at least 2u by 0.5u. The prescaler's diode is
       four devices in series, each five 0.5u by 0.13u fingers of the tails'
       own unit (2.5u by 0.52u of gate); the converter's is four 0.5u by 0.5u
       fingers and its tail 128 of the same.
     - Built: the ``prescaler_mismatch`` row, ten samples at ss on the
       extracted prescaler, all counting right at 4.2 and 3.0 GHz
       (``signoff sim``, extracted); the converter: the ``divider`` bench
       counts every ratio at tt, ss and ff.
   * - L7
     - Lock judged on phase alone passes a loop locked at the wrong ratio.
     - high
     - ``locked`` also needs the settling run's counted mean ratio over its
       last 128 periods within 0.02 of N + K/2^17 and a first error of
       300 +- 30 ps.
     - Built: known-answer test with the ratio bits swapped, which gives 0.
   * - L8
     - The transistor run's correction was judged by its sign for one sign
       only.
     - high
     - One transistor run with the divider late for five cycles and early
       for five, each half moving vcp the right way by a charge within a
       factor of two of Icp times the error.
     - Built: tests of the correction rule (late and rising passes, early and
       rising fails, ten times weak fails) and the ``loop`` bench's
       ``correction_ok``.
   * - L9
     - The settling stand-in left the varactor's capacitance off vtune.
     - medium
     - The stand-in carries the capacitance measured on vtune at that corner.
     - Built: the ``loop`` bench's settling run at every corner.
   * - L10
     - ``make loop-full`` gave no verdict and the README named records that
       did not exist.
     - medium
     - The target fails unless ``locked = 1`` and copies its lock transient;
       the record lives in ``doc/notes/loop-full.md``.
     - Built: ``make loop-full``; the README's main command is the model's
       cold start at tt.
   * - L11
     - A 0.25 step within one band would always recalibrate when the window
       for recalibration is the calibration window.
     - high
     - Recalibration only when the predicted vtune leaves 1/4 to 3/4 of VDD;
       the settling case starts low in the window and steps up.
     - Built: logic-bench write cases; the ``model`` bench's settling run
       at every corner.
   * - L12
     - A legal 0.25 step makes long detector pulses for tens of cycles at ff,
       which drops lock.
     - medium
     - lock_detect ignores pulse length for a settling allowance after an
       accepted write.
     - Built: logic-bench steps at 0.1, 0.5 and 0.9 of a window; the
       ``model`` bench's step runs.
   * - L13
     - A fixed half step can leave lock near a window edge, and
       recalibration then returns the same band.
     - medium
     - One more window on the neighbouring band keeps the nearer; windows in
       fractions of VDD; no repeated recalibration into the same band and
       code.
     - Built: logic-bench cold starts at 0.1, 0.5, 0.7 and 0.95 of a step
       with the band tables of tt, ss and ff.
   * - L14
     - Two transistor runs a corner push the loop bench past its time.
     - high
     - One transistor run with the reference moved at a second pause.
     - Built: the ``loop`` bench prints its own time; its ``minutes`` follow
       the measured time.
   * - L15
     - The settling run's phase step started inside the pump's start-up.
     - medium
     - Bias and pump settle with the detector idle before the step.
     - Built: ``loop.settling_vtune_hold_mv``.
   * - L16
     - The whole transistor loop did not lock within 2 us at tt and ss: for
       five cycles after enable the pump gave nothing, then about twice its
       current, and vtune overshot.
     - high
     - The pump's bias, mirrors and replica amplifier now run while it is
       disabled and only the switches follow enable, so enable is instant
       (``doc/notes/cp-enable-transient.md``).
     - Built: the ``cp_enable`` bench and its rows at every corner.
       ``make loop-full`` at tt and ss, recorded in ``doc/notes/loop-full.md``:
       the stall and overshoot are gone. The error left at 1.6 us (first
       -212 and -132 ps, then -150 and -96 ps once the run starts the
       oscillator's tail gate and vtune where the deck settles) is mostly
       the loop filter's integrator tail from a preset vtune that misses the
       settled one, not a static offset of a block. The loop is still not
       shown locked and stays listed.
