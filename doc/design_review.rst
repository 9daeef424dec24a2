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

Review of the design as built
-----------------------------

The project was read again once the logic had been through the flow and the
prescaler had been drawn: the transistor circuits and their sizes, the
benches and records against the figures they claim, and the logic with its
constraints and flow. Short runs checked the cases found: loop calculations
in numpy, probe cases of the logic bench in Verilator (which reproduced B11 to
B13), the ``buffers`` bench with the bias cell in place of its ideal sources
(B2), the ``pfdcp`` bench with the detector's reset path shortened and
lengthened (B1), the ``vco`` bench at -3, 27 and 57 °C (B3), a CI run on a
clean clone (B16), ``make lock`` (B21) and ``make loop-full`` to 1.6 us at
tt, ss and ff (B5, B22). A second reading of the fixes for B1 to B17 added
B18 to B20 and corrected B4 and B15. "Not built yet" names a test or run that
this repository does not hold at the time of writing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Static phase at ss misses 50 ps. Without mismatch the pump's net
       charge at zero offset is -2.86 fC at vcp 0.9 V against -0.19 and
       -0.28 fC at 0.3 and 0.6 V, about 27 ps. The charge stays the same
       with reset overlaps of 427, 501 and 656 ps, so it is charge at the up
       switch's edges, where the source has about 0.24 V of headroom.
       Minimum-size detector cells and drivers spread the pulse widths
       (sigma about 11 ps), and sample 7 reaches 57.7 ps.
     - high
     - The up switch node held at its on-state voltage while the switch is
       off, so that no edge charge depends on vcp. Detector and switch
       drivers at four times their W L. A shorter reset path alone gains
       under 2 ps.
     - Built: the dummy node's follower keeps its nmos pair in saturation at
       vcp 0.9 V and ss, so the up switch node moves by some 3 mV between
       on and off (21 mV before); the detector's flip-flops are drawn from
       transistors at four times the kit cell's widths, and its drivers and
       the pump's switch drivers are four times as wide. The ``pfdcp`` bench
       prints the widths, the overlap and the net charge at zero offset at
       each vcp; ``static_phase`` is met at tt, ss and ff in every one of
       ten samples (worst -27.5, 28.8 and -28.7 ps), and the ``pfd`` bench
       shows no dead zone in ten samples at ss.
   * - B2
     - The constant-gm cell gives 7.5 to 14.9 uA from -40 to 125 °C at tt
       and 6.3 to 17.3 uA at the crossings, but ``cp.sp``, ``buffers.py``,
       ``prescaler.py`` and ``div32.py`` feed their tails from ideal 10 uA
       sources. With the bias cell in place the buffers miss 0.4 V of swing
       in every cold case (vcobuf 0.323 V and outbuf 0.311 V at slow-cold),
       and vcobuf reads 0.393 V at ff, which CI shows met.
     - high
     - The CML tails, the prescaler's clocked tails and div32's tails from a
       swing-regulated bias, for example a current from a fraction of VDD
       across the loads' own rppd, as in the pump. Every block bench takes
       its currents from the bias cell.
     - Built: the bias cell forces 0.2 VDD, from a divider of the pump's
       rppd units, across a 24 kohm rppd 1 um wide, and copies that current
       to ``ib_vco`` and the five CML outputs; ``ib_cp`` stays on the
       constant-gm core. The ``bias`` bench passes each regulated output
       through a copy of its block's load and its row ``bias_swing_product``
       read at most 6.4 % from tt over tt, ss, ff and the four crossings;
       the regulated outputs read 10.02, 10.00 and 10.05 uA at -40, 27 and
       125 °C at tt. vcobuf and outbuf were resized for the 8.6 uA that the
       regulated bias gives at ss. ``signoff sim`` of the ``buffers``,
       ``prescaler`` and ``div32`` benches at tt, ss, ff and the four
       crossings met every row (vcobuf 0.423 V and outbuf 0.456 V at ss,
       0.404 and 0.401 V at ss_passive), schematics with the prescaler
       extracted, on commits 3e4b97d and 981d4cd
       (doc/notes/buffers-bias-cell-swing.md, doc/notes/crossings.md).
       Every block bench takes its currents from the bias cell.
   * - B3
     - At ss the oscillator's tail has about 0.13 V where M6 needs 0.18 V,
       and the ``vco`` bench reads 2.43 mA against the 3.3 mA that the
       mirror asks. Pushing is -79 to -90 kHz/uA. At tt the tail follows the
       bias cell from 2.00 to 2.68 mA over -3 to 57 °C, and band 17 moves
       -22 to -24 MHz per 30 °C at fixed band and vtune. With Kvco near
       100 MHz/V a lock left at 2/3 of VDD leaves the pump's window after
       about 13 °C of heating.
     - high
     - Tail current from the swing-regulated bias of B2, 0.2 V of tail
       headroom at ss, the core at twice minimum length where the tank
       allows, pushing at least halved and drift within 8 MHz per 30 °C at
       tt.
     - Built: the oscillator's tail mirrors the regulated ``ib_vco`` of B2.
       The ``vco`` bench prints ``tail_margin_v`` (M6's vds less its vdss),
       ``pushing_khz_per_ua`` at the calibrated band and ``drift_mhz`` from
       a second short run 30 °C away, at every corner, and its row
       ``vco_drift`` (at most 8 MHz per 30 °C at tt) read 4.88 MHz at tt,
       with 8.05 and 1.32 MHz at ss and ff, on commit 4ae2466 (schematic);
       the note on the oscillator's drift gives the heating after
       calibration that the window holds at each corner. Not met, and
       listed in ``signoff/pending`` with their attempts: the tail margin
       (-0.022 V at ss; the NMOS pair at 0.26 um reached 0.071 V but took
       the model's ``bandwidth_window_low`` at ff to 1.484 MHz, so it was
       not kept) and the halved pushing (-82.1 kHz/uA at tt).
   * - B4
     - The budget takes the pump's nonlinearity from held up and dn currents
       at one vcp. The edge charge of B1 is a fixed offset and does not
       fold. What folds is the curvature of net charge against phase error
       over the modulator's span of about +-550 ps, in which each pulse steps
       vcp by about 100 mV on C2 (hand estimate).
     - medium
     - The ``pfdcp`` bench measures net charge against offset over +-600 ps
       at vcp 0.3, 0.6 and 0.9 V, and the budget and the fractional spur
       fold the modulator's sequence through that curve.
     - Built: the ``pfdcp`` bench prints the net charge against offset at
       -600 to 600 ps at vcp 0.3, 0.6 and 0.9 V, and the slopes on each side
       of its zero. The ``model`` bench measures the same curve at its lock
       vtune and at 0.35 and 0.85 V with the trimmed code, and the budget
       folds the modulator's sequence through it for ``rj_ps`` and
       ``frac_spur_dbc``, with window figures at 0.35 and 0.85 V.
   * - B5
     - The filter's zero sits at 93 to 143 kHz against a 1.34 MHz crossover.
       In whole transistor runs to 1.6 us vtune settles within 0.5 us, but
       C1's node, started at the preset vtune, still falls 23 mV at tt and
       8.5 mV at ss. The last 128 cycles read -106 ps at tt and -57 ps at ss
       with the ratio exact, so ``locked`` is 0.
     - low
     - No change to the filter, because the settling row holds with 1.5
       times margin and a larger C1 would take peaking past 1.5 dB at ss.
       The whole run starts C1 within 10 mV of the settled vtune, or runs
       about 3.2 us at tt and 2.4 us at ss.
     - Built: ``make loop-full``, which fails unless ``locked = 1``. Not
       built yet: C1's node started apart from vtune, and runs at tt and ss
       that read ``locked = 1``. The whole loop is listed in
       ``signoff/pending``.
   * - B6
     - The planted faults fail ``cp_mismatch``, ``swallow_ratios``,
       ``logic_bench`` and the prescaler's LVS. No circuit slip is caught by
       a row of the model.
     - high
     - A slip in a block that the ``model`` bench measures, for example two
       weights of the pump's trim bits exchanged, caught by bandwidth or
       peaking after trim.
     - Built: ``tests/faults/cp_trim_weights.patch`` wires the pump trim's
       two top bits to each other's legs. Its ``[[fault]]`` entry must fail
       ``spec:bandwidth_trim``, the row at tt of the ``trim`` bench, which
       characterises the blocks that the loop gain reads, runs the model's
       calibration from reset with the real logic until the pump comes on,
       and takes bandwidth and peaking as the ``model`` bench does. On a
       copy with the patch it read 1.094 MHz against 2.119 MHz on the
       clean tree (doc/notes/ci-time-model.md).
   * - B7
     - The tables of results label ``loop.locked`` and
       ``loop.step_error_pct`` "schematic, extracted prescaler" from the
       bench's cell list. Their phase figures come from the settling run,
       whose oscillator and divider are behavioural and which starts at the
       fitted lock vtune, so it never acquires frequency. The one whole
       transistor record reads ``locked = 0``.
     - medium
     - Each figure names the run it comes from: settling run, transistor
       run or model. The whole transistor loop stays a make target with its
       record.
     - Built: ``doc/results.py`` names the settling run, the transistor
       run or the model for each of the loop bench's figures in the tables
       of the README and the datasheet (``RUNS``), and ``step_error_pct``
       reads as the model against the settling run.
   * - B8
     - The README, ``signoff/pending``, the datasheet and the notes name
       commits that are not in the history, and ``doc/results.py`` names the
       checkout's HEAD rather than the commit of the run it reads.
     - medium
     - Each run writes its commit, and whether the tree was clean, into its
       own output. ``doc/results.py`` takes it from there and refuses a run
       of another commit. Records name only commits in the history.
     - Built: every command bench writes ``provenance.json`` (commit, clean)
       into its run's folder, ``doc/results.py`` and ``doc/ci_time.py`` take
       the commit from there and fail on a run of another commit or of a
       changed tree (``tests/test_results.py``), and the records name only
       commits in the history. Plain decks cannot write it.
   * - B9
     - The phase-noise plot is drawn from a run of ``model/noise.py`` on its
       own, whose ``FILTER`` holds R3 17 kohm and C3 0.95 pF with a fixed
       0.5 pF of varactor. At ff it reads 1.374 ps where the ``model`` bench
       read 1.31 ps.
     - medium
     - The plot reads the sources and loop that the ``model`` bench wrote in
       a named run and says which. ``FILTER`` and ``plan_loop`` are removed.
     - Built: ``benches/plot_phase_noise.py`` draws the plot from the
       ``noise_sources.json`` and ``loop.json`` that the ``model`` bench
       writes in its run folder, through the budget that gives the bench's
       ``rj_ps``, and its caption names the run's corner and commit.
       ``FILTER`` and ``plan_loop`` are gone from ``model/noise.py``. The
       committed plot names the run it was drawn from.
   * - B10
     - The model's capacitance on vtune comes from an AC run with the core
       not oscillating (about 0.58 pF at tt), while the running varactor
       holds 0.73 pF. The ``loop`` bench moves the model's tank to the
       settling run's vtune before comparing the two.
     - medium
     - The capacitance measured with the core running, at the lock band and
       vtune, for the model, the budget and the settling run alike. The tank
       shift printed with a limit, or dropped.
     - Built: the characterisation measures ``c_vtune_running_f`` with the
       core running at the band and vtune where the model's test ratio
       locks, and the model's decks, its budget and the preset take that one
       value; in the ``loop`` bench the model takes the settling run's own
       figure. The shift of the model's tank to the settling run's vtune is
       dropped: at tt the model then locks 10 mV from the settling run and
       ``step_error_pct`` reads 15.3 against 14.5 % with the shift.
   * - B11
     - A clock dropout during a recalibration takes the sequencer from HOLD
       to RELOCK with the pump on, because ``calibrated`` is set at the first
       calibration and never cleared. The band search cannot be aborted and
       changes band with the pump running, and at tt lock rises on band 23
       with vtune at 0 V. The same path turns FAULT into RELOCK and loses the
       fault code.
     - high
     - HOLD returns to RELOCK only from LOCKING, LOCKED or RELOCK, and
       otherwise to a new search or back to FAULT. The band search and the
       trim can be aborted, and ``calibrated`` clears when a recalibration
       starts.
     - Built: HOLD keeps the state it interrupted and its fault code, the
       band search and the trim are aborted on entering it, and the
       ``calibrated`` flag is gone, since the kept state answers the same
       question. Logic-bench cases ``dropout_{ref,mon}_{search,trim,fault}``
       pass (doc/notes/logic-dropouts-and-writes.md).
   * - B12
     - A ratio write during HOLD is dropped. At tt, locked at 0.52 V, mon
       stops and a write predicting 0.80 of VDD arrives. When mon returns
       the loop relocks at 0.95 V without recalibrating.
     - high
     - A pending-write flag that only the state acting on it clears, tested
       on leaving HOLD.
     - Built: logic-bench case ``write_during_hold`` passes.
   * - B13
     - CHECK ignores writes. N = 30 written in the last four trim cycles of
       a cold start at N = 29 is tested against the old band's count, which
       raises fault code 2 and leaves the loop open on band 16 until the next
       write.
     - medium
     - CHECK acts on the pending write of B12 by restarting the search.
     - Built: CHECK closes the loop on a pending write only when the new
       target lies within half a band step of the kept band and inside the
       vtune window, else it restarts from PRESET. Logic-bench cases
       ``write_late_in_trim_0`` to ``_7`` pass.
   * - B14
     - The logic bench never tests fault codes 3 and 4, never writes
       CONTROL and does not check the fault clear after a refused write.
       ``step_within_band`` overwrites its first ``hold_watch`` result.
       ``dsm3_tb``'s output range check cannot fail because the quantiser
       clamps, and the logic bench has no time limit.
     - medium
     - Cases for codes 3 and 4, CONTROL, writes in HOLD and CHECK, dropouts
       during calibration and the fault clear. ``dsm3_tb`` checks the
       quantiser's input range, and the simulation fails past a cycle limit.
     - Built: the logic bench holds 118 cases and 437 checks and prints
       each case's checks, with cases for fault codes 3 and 4, CONTROL's
       dither bit reaching dsm3, writes in HOLD and CHECK, dropouts of ref
       and mon in the search, the trim and FAULT, and the fault clear after
       a refused write; ``step_within_band`` judges both steps; ``dsm3_tb``
       checks the quantiser's input (-1.58 to +2.59 ratio steps against
       -2.5 to +3.5) and runs inside the bench; both simulations stop at a
       cycle count and fail there. ``signoff sim`` of the bench reads no
       failure and no unknown output. Two cases fail and stand as listed
       misses in ``signoff/pending`` (``bound_ff_low`` and
       ``write_during_trim_band``, doc/notes/logic-bench-cases.md).
   * - B15
     - The flow puts the five clocks in asynchronous groups, so nothing
       bounds the Gray count into ref or the ratio bus into div.
       ``HOLD_SLACK_MARGIN`` 0.1 is only a repair target, and the fast
       corner's hold slack reads 0.097 ns. In the flow's STA
       ``set_max_delay -datapath_only`` stops ``read_sdc`` (STA-0563),
       ``set_bus_skew`` does not exist, and a plain ``set_max_delay`` under
       the groups reports no path.
     - medium
     - The crossing pairs leave the asynchronous groups. Each crossing is
       bounded by ``set_max_delay`` of one source period with
       ``-ignore_clock_latency`` from the launch registers to the
       synchronisers, with ``set_false_path -hold`` on the same paths and a
       tight max delay on each Gray and ratio bit in place of bus skew.
       The hold margin is set by ``set_clock_uncertainty -hold 0.1``. The
       ``flow`` bench prints the
       worst crossing slack and fails if no path is found.
     - Built: ``flow/crossings.tcl`` lists every crossing with its bound,
       which ``flow/synth_logic.sdc`` sets and ``flow/corner_slack.tcl``
       reports per corner, with any path between two clocks that no bound
       covers. The ``flow`` bench fails on a crossing with no path and on an
       unbounded path, and its row ``logic_crossings`` read 1.085 ns (the
       ratio bus at the slow corner) in the bench's run of commit 323f325.
       The bus bounds of 2 ns stand in for the missing ``set_bus_skew``.
   * - B16
     - A CI run on a clean clone took 49.9 min alone on 8 cores and 358 CPU
       minutes (the ``loop`` bench about 28 min a corner, ``model`` 19 to
       23 min a corner, the flow 22.5 min). On two cores that is about three
       hours. The ``loop`` bench started 20 min in, because signoff starts
       benches in the order of their rows.
     - high
     - The locked rows list the ``loop`` bench first. Every bench prints its
       own CPU time. CPU goes only to what a row reads and the faults stay
       on short benches, to bring the whole to 240 CPU minutes or less, with
       30 minutes on 8 cores as the aim.
     - Built: the ``loop`` bench's rows come first, every command bench
       prints ``bench_cpu_s``, and each bench was cut to what its rows read
       (the ``ci-time-*`` notes give each attempt with its figures before
       and after). The pump-trim fault runs on the short ``trim`` bench.
       README's table of CI time by bench is generated by ``doc/ci_time.py``
       from a clean-clone run. The shared corner runner moved into
       ``kakariki/corner.py``, so no bench imports another. Not met: the
       clean-clone CI of commit f73746f took 52 min on 8 cores and 271 CPU
       minutes, of which the ``loop`` bench took 88 (1,661 to 1,824 CPU s a
       corner); a divider stand-in that integrates its phase and a shorter
       transistor run were tried and moved its figures
       (doc/notes/ci-time-loop.md).
   * - B17
     - ``model/standin_loop.py`` takes ``--swap``, which crosses s1 and s0
       between the modulator and the divider to make the swapped-bits case
       of the lock rule. A planted wiring slip is then a switch in the
       product.
     - medium
     - The slip becomes a patch that opens by saying it is a deliberate test
       bug, applied to a copy by the script that regenerates the case. The
       product keeps no such option.
     - Built: ``tests/faults/standin_swapped_ratio_bits.patch`` crosses the
       bits in a copy, and ``make swapped-case`` regenerates the case from
       it. The lock rule's test (``tests/test_lock.py``) passes unchanged on
       the regenerated case. ``model/standin_loop.py`` has no ``--swap``.
   * - B18
     - The sequencer predicts vtune with the trim's straight-line slope over
       0.4 to 0.6 of VDD (bound 320 d), while Kvco falls 10 to 28 % toward
       the window's ends. At ff, band 19, a write 15 counts below the kept
       count predicts 0.264 of VDD and is accepted, but lock lands near 0.22
       of VDD with 1.33 to 1.42 MHz of bandwidth. The window rows sit at
       fixed vtunes and the logic bench's plant drops the cubic term, so no
       test sees it.
     - high
     - A prediction bound of about 0.22 of VDD either side of mid-window
       (280 d), the settling case started 0.45 of a band step below mid so
       that a 0.25 step still fits at ss, the window rows placed where
       writes at the bound lock (both signs), and the cubic term kept in the
       logic bench's band tables. The bound is confirmed in the model.
     - Partly built: ``rtl/sequencer.sv`` bounds the prediction at 280 d
       (0.219 of VDD from mid), the logic bench's band tables and plant keep
       the cubic term, and cases write at 0.215 and 0.225 of VDD from mid on
       both sides at tt, ss and ff. At ff a write accepted inside the bound
       settles at 0.242 of VDD, below 1/4 (listed miss ``bound_ff_low``).
       Not built yet: the model's settling case and window rows at the
       bound.
   * - B19
     - Every in-range write raises ``ratio_written``, even of an unchanged
       ratio, and restarts the search or aborts the trim, and no timer
       covers calibration. The same ratio written every 200 us never passes
       the trim, so lock and fault both stay 0. In lock, writes under 8.2 us
       apart keep lock_detect's settling allowance open, so loss of lock and
       the monitor are never judged.
     - medium
     - ``ratio_written`` only when N or K changes. During calibration a
       write is held pending and resolved by prediction at CHECK, restarting
       only when it lands outside the window. A fault after a set number of
       restarts.
     - Built: ``ratio_written`` rises only when N or K changes (an accepted
       write of the same ratio still restarts the monitor window), and a
       fifth restart by writes without a lock raises fault code 7. Logic-bench
       cases ``same_ratio_every_200us`` and ``new_ratio_every_150us`` pass.
   * - B20
     - A clock dropout loses a refused write. At tt in lock N = 31 is
       refused (code 1), the reference drops and HOLD overwrites the code
       with 5, and after relock the code clears to 0. A refusal during HOLD
       is dropped at once, because it is recorded only when the code is 0.
     - low
     - A sticky refused bit in the status, cleared by the next accepted
       write.
     - Built: STATUS bit 7. Logic-bench cases
       ``refused_through_{ref,mon}_dropout`` pass.
   * - B21
     - In the model's cold start at tt the preset releases vtune from 0.72 V
       at cp_en with the divider at any phase. vtune falls to about 0.05 V,
       the output drops about 40 MHz, and lock comes 15 us later after
       cycle slips.
     - low
     - The loop closes phase-aligned: the divider restarts on a reference
       edge as the pump is enabled, so the first error is small. Relock
       does the same.
     - Not built yet: the model's cold start holding vtune within 1/4 to
       3/4 of VDD through closure and locking within 5 us of cp_en. At
       closure the logic restarts only the monitor's window.
   * - B22
     - ``make loop-full CORNER=ff`` with the split varactor fits band 18, a
       lock vtune of 0.549 V and a preset of 0.402 V, then the whole run
       stops at 0.18 ns with "timestep too small" on ``xsynth.vtune``, with
       the sparse solver and with KLU alike. tt and ss start and run.
     - high
     - Find what the initial conditions on vcp, n1 and vtune fight at ff and
       -40 °C (the preset's switch, the split varactor's coupling and bias)
       and start the whole run from a consistent state.
     - Not built yet: ``make loop-full CORNER=ff`` run to its end and
       recorded. The note on the whole transistor loop holds no ff lock
       figures.
   * - W1
     - Kvco peaks near 0.4 of VDD, above the trim's secant, where no window
       row reads.
     - medium
     - None to the circuit: read from a running start, peaking holds.
     - Built: ``peaking_sweep``, chords of 0.05 VDD across the bound.

The same review found these sound:

- The modulator's RTL follows the NTF's shape within +-1.6 dB over 65,536
  dithered samples at K of 100, 45056 and 131000, with its mean exact, and a
  linear model of ``dsm3.sv`` gives the NTF with unit signal transfer.
- On the datasheet's values at lock the loop calculator gives 2.11, 2.11 and
  2.13 MHz, 1.11, 1.30 and 1.10 dB of peaking and 52 to 55 degrees of phase
  margin at tt, ss and ff, against the model's 2.15, 2.13 and 2.16 MHz and
  0.93, 1.21 and 0.92 dB. The modulator's share of jitter is 0.78, 0.69 and
  0.88 ps.
- Cold starts at the extremes of K (N = 28 at K 0 and at its maximum,
  N = 29 and 30 at its maximum) lock at tt, ss and ff with vtune at 0.41 to
  0.54 of VDD. The trim cannot overflow and picks the code nearest its aim,
  and the monitor's target and its 0.2487 % threshold are right.
- The jitter budget takes the impulse sensitivity from kicks in one
  transient, .noise at 16 bias points, pump noise weighted by on-time, the
  filter resistors, the reference buffer and detector, and the modulator's
  own sequence, integrated from 10 kHz to 62.5 MHz at fraction 0.34375.
- Each planted fault's patch opens by saying that it is a deliberate test
  bug, and none adds a switch to the product. B17 is the one switch found.
