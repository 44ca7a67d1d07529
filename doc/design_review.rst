Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the specification and the plan. Each finding below comes with
the case that fails, how serious it is, the fix that the design now carries,
and the test or run that covers it. Where that run belongs to a part that is
not built yet, the row names the part, and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A full-scale T2D count does not fit in one reference cycle at 600 MHz,
       a count cut off by the window folds back, and a stopped fb edge reads
       as count 0, so the loop is declared locked.
     - serious
     - Phase-mode full scale is 7 counts. The T2D closes its own window about
       0.75 Tref after the reference edge and raises ``ovr`` when the
       comparator has not tripped or the charge phase is still on. The logic
       reads ``ovr`` as full scale with the arbiter's sign.
     - ``t2d`` testbench at 600 MHz and 1.2 GHz, errors of 0.5 to 19 ns of
       both signs and fb stopped (monotonic count, done time, ``ovr``). The
       logic bench cases (fb stopped after lock, forced cycle slip) come with
       the logic bench.
   * - R2
     - The integral gain was written with m/64 where the count scales with
       64/m, so the trim moved m the wrong way and ζ spread from 0.6 to 0.85.
     - serious
     - β = Ki·(64/m)·Kdac·Tref, and the trim writes m ∝ Kdac and
       icp ∝ N/Kdac.
     - ``tests/test_loop_gains.py`` checks the lock run's gain arithmetic with
       two unequal Kdac values in both orders. The model bench's ζ rows come
       with the model.
   * - R3
     - In lock the error is far below one T2D step, so count 0 moved the word
       a whole DAC step every cycle and the relay limit-cycled with 5 to
       10 dB of peaking.
     - serious
     - In lock a count of 0 moves the word by the gear's floor of 1/256 of a
       DAC step through the ΣΔ fraction (8 fraction bits), and a count reaches
       the word one cycle after its PFD edge. A floor of 1/32 gave 3 to 3.6 dB
       of peaking and 4.4 ps of wander in the model with the budget's noise,
       and 1/256 is the largest floor that met every row at every corner.
       Bandwidth and peaking are read from the cross-spectrum of reference and
       output phase at small reference tones with the budget's in-lock noise.
     - ``tests/test_filter.py`` (gear cases at the floor, bit-exact). Model
       bench: ``wander_ps`` over 2000 noiseless cycles, ``bw_low_mhz``,
       ``bw_high_mhz`` and ``peaking_db``.
   * - R4
     - A binary bank spaces bands unevenly, so a one-sided search can leave
       the preset past the clamp, and loss of lock recalibrates into the same
       band for ever.
     - serious
     - The neighbouring band is counted too and the preset nearer mid-window
       is kept. A preset outside the guard window steps band, none fitting is
       ``cal_fail``, and three failed calibrations stop in ``cal_fail``.
     - The lock run's own band choice compares both bands around the target.
       The ring-speed sweep with the model comes with the logic bench, and the
       range rows with the range bench.
   * - R5
     - The spur budget left out the mismatch offset and the reset overlap, and
       a 3σ part reached −31 dBc.
     - serious
     - R·Cr = 5 ns, systematic error ≤ 20 ps, mismatch 3σ ≤ 25 ps, reset
       overlap ≤ 150 ps and pump mismatch ≤ 5%.
     - ``pfd`` and ``cp`` testbenches (reset overlap, pump mismatch). The
       skewed lock run comes with the ``spe`` bench, which gives its skew.
   * - R6
     - A starved ring follows the beta multiplier's 0.8 %/K, so a lock made
       at 27 °C pins the word after a few kelvin.
     - serious
     - The tail and the pump take a temperature-compensated bias. At a fixed
       band and tail current the ring moves at most 12% from −40 to 125 °C.
     - ``bias`` testbench (``ib_drift_pct``) and ``vco`` testbench
       (``drift_pct``). The temperature ramp and the warm wake come with the
       model.
   * - R7
     - A 10 µA mirror as the whole tail alone integrates to 15 ps of jitter.
     - serious
     - Tail-noise line s²·Si/I² ≤ −150 dB/Hz from 0.1 to 10 MHz, a DAC
       reference of 100 µA with degenerated mirrors and a MIM-filtered gate,
       and a lightly starved ring.
     - ``tail_noise`` testbench. It is not met yet, see ``signoff/pending``.
   * - R8
     - A 1.6 GHz schematic top becomes 0.72 to 1.28 GHz after extraction.
     - serious
     - Ring targets are set for the extracted ring at the extreme corners. The
       schematic aims at 1.5 GHz at the top and 0.5 GHz at the bottom.
     - ``vco`` testbench (``f_top_mhz`` at ss_hot, ``f_bottom_mhz`` at
       ff_cold). The range bench on the drawn ring comes with the layout.
   * - R9
     - α = 0.22 with one cycle of integral latency centres the bandwidth at
       2.3 MHz, and +25% reaches the 3 MHz row.
     - minor
     - α = 0.20 with ±20% tolerance.
     - The lock run presets α = 0.20 from the measured ring gain. The
       bandwidth rows come with the model.
   * - R10
     - The sign-off needed 40 to 55 minutes on 8 cores.
     - minor
     - One transient per ``spe`` sample, faults aimed at short rows, and wall
       and CPU time printed for every bench.
     - The CI log.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The pump took a plain copy of the beta multiplier while the DAC took a
       compensated one, so a part trimmed cold and heated to 125 °C saw Icp
       grow 3.8 times and its bandwidth leave the 3 MHz row.
     - serious
     - Every bias output, the pump's included, is the same compensated sum of
       a rising and a falling current.
     - ``bias`` testbench (``ib_cp_ua`` and ``ib_drift_pct``). The model run
       that trims at one temperature extreme and measures at the other comes
       with the model.
   * - S2
     - Loss of lock, ``ctrl.recal`` or a change of ``conf.n`` starts a band
       search while the core clock stays live, so the cores run 38% fast for
       16 reference cycles.
     - serious
     - The glitch-free output gate closes before any calibration or change of
       ``conf.n`` and on wake, and opens only after lock is declared.
     - Not built yet. The rule is part of the sequencer's description, and the
       logic bench will observe the output during calibration.
   * - S3
     - A part that cools 55 K in standby wakes 4% off frequency, the T2D
       saturates at 600 MHz, and after 8 ``ovr`` cycles the logic calibrates
       in full, missing the 2 µs relock.
     - serious
     - On wake the logic counts the ring for 16 reference cycles at the held
       codes and corrects the word with the stored Kdac before the loop
       closes.
     - Not built yet. A model run that wakes after a large temperature change
       comes with the model.
   * - S4
     - The window closed at 0.75 Tref with no logic edge there. With fb
       leading, the new conversion had already started when the logic read
       the old count, so a clear either erased the new result or lost the old
       one.
     - serious
     - The T2D closes its own window from ``ref`` and the ring clock, latches
       ``cnt``, ``sign`` and ``ovr`` when it closes, holds them past the next
       reference edge and clears itself at once.
     - ``t2d`` testbench and the lock run, whose logic samples the latched
       result at the next reference edge.
   * - S5
     - Half a band step plus 12% of temperature drift exceeds the clamped
       DAC range of ±18.7%, and supply drift had no allowance.
     - serious
     - The budget is held against the clamped ±18.7%. The schematic ring has
       bands 3.8 to 7.5% apart at tt (half a step at most 3.75%), from a
       scratch sweep of every band that no committed testbench repeats yet,
       and drifts 3.1 to 5.7% over temperature at a fixed tail current
       (``vco`` testbench, schematic).
     - Still open: the supply drift at a fixed code is not measured yet. The
       range bench will check fixed-code drift over temperature and supply.

Review of the first transistor loop
-----------------------------------

The first transistor loop was reviewed from its netlists, benches and lock
waveforms at all three corners. Its findings and their state are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lock figure was the deviation from the window's mean, which halves
       a monotonic drift. It read 86.6 ps at tt while the error still fell
       from 272 to 147 ps.
     - serious
     - The figure is the largest deviation over the last ten cycles from the
       last cycle's error. The bench prints ``static_ps`` and the model's
       ``settle_cycles`` beside it.
     - ``tests/test_loopmeas.py`` (a decay whose window falls 126 ps reads
       126 ps). Lock runs of the loop bench.
   * - L2
     - A fixed count-0 step of 1/32 needs about 160 cycles for a 0.1% preset
       error once the error is inside one T2D step.
     - serious
     - Gear-shifted count-0 step: one DAC step on closing and after ``ovr`` or
       a count of 2 or more, halved at each sign reversal of count-0 results,
       floor 1/32.
     - ``tests/test_filter.py`` (gear cases, bit-exact). Model bench settle
       times ``settle_01_cycles``, ``settle_02_cycles``, ``settle_05_cycles``.
   * - L3
     - The lock run took 26 to 32 minutes a corner for 22 cycles and saved
       every node.
     - serious
     - The lock run saves only the vectors that it measures or plots, and the
       lock is judged in the two-run form: the settling run with the
       behavioural ring and dividers beside 25 cycles of the same step on
       transistors alone, then ten cycles on transistors alone from lock.
     - CI log of each bench's wall and CPU time.
   * - L4
     - The ring moves 10 to 14% over the supply range, because its fixed
       share comes through a resistor from vdd and its starvers are short.
     - serious
     - Fixed share from the compensated bias (``ib_ring``, 30 µA), starvers
       at twice the minimum length, supply drift in the drift budget. Not
       fixed: the drawn ring still moves 8.3 to 14.1% over the supply range
       at band 6 (vco bench on the extraction), because its own current
       rises about 17% from 1.71 to 1.89 V even from ideal tail and fixed
       sources.
     - Range bench, ``push_mhz_per_v`` 933 and 1354 MHz/V at ss_hot and
       ff_cold (CI run on commit d2cf24a, extracted ring), and the drift
       rows ``drift_room_low`` and ``drift_room_high``, listed in
       ``signoff/pending``.
   * - L5
     - Bands were judged at tail currents the DAC cannot reach.
     - serious
     - Every band judged at the guard window's real tail currents (DAC codes
       256 and 1791 through the tail chain) on the extracted ring.
     - The ring's own bench ``ring`` (``signoff/vco.toml``) and the range
       bench, rows ``ring_top``, ``ring_bottom``, ``ring_overlap``,
       ``range_low``, ``range_high`` and ``band_overlap``, met at every
       corner where they ran (see the README).
   * - L6
     - The clamped DAC reaches far less than ±18.7% in frequency at ss_hot.
     - serious
     - Drift budgeted in frequency at each corner. Not fixed: the drawn
       ring's band 0 at ss_hot reaches +7.8/−12.9% of the mid-code
       frequency (scratch runs of the tail chain, extracted ring), and a
       preset at a guard edge leaves 1.5 to 4.1% of room against 25 to 31%
       of temperature and supply drift.
     - Range bench drift rows ``drift_room_low`` and ``drift_room_high``
       (margins −21.2 to −27.8%, CI run on commit d2cf24a, extracted ring),
       listed in ``signoff/pending``.
   * - L7
     - Gm·R is not a resistor ratio, and the lock run measured Kprop with an
       ideal current into vprop.
     - serious
     - The trim counts the ring with the pump's up and then its dn held on at
       pump code 4 through the PFD's ``hold_up`` and ``hold_dn``.
     - Loop bench trim, which prints vprop − vcm in each hold (±130 mV at tt).
       The model's kick runs show that near zero error the pump's charge
       grows about twice as fast as the held count implies, which the held
       trim cannot see (row ``bandwidth_high``).
   * - L8
     - Kdac and Kprop were counted at mid-code, away from the lock point.
     - serious
     - Preset first, then Kdac at the preset ± 128 codes and Kprop at the
       preset.
     - Loop bench trim. The model bench's bandwidth rows with presets at both
       guard edges.
   * - L9
     - A count of 1 moved the word by Ki, less than d, so the relay parked
       the error near one T2D step.
     - serious
     - A count c ≥ 1 moves the word by Ki·c + d.
     - ``tests/test_filter.py`` (``gear_count_steps``).
   * - L10
     - The pump bench loaded vprop with 8 fF instead of the transconductor's
       input, so the ripple pole was near 9 ns, not 5 ns.
     - serious
     - The pump bench carries the real transconductor, whose input pair is now
       40/0.5 µm with a short vprop-side feedback sink, and Cr is 0.32 pF.
     - ``cp`` testbench (``ripple_pole_ns``, 3.4 ns at tt and 4.6 ns at
       ss_hot, schematic) and ``cp_t2d`` testbench (rows ``ripple_pole`` and
       ``ripple_pole_lock``).
   * - L11
     - The transconductor and tail-noise benches ran at an ideal 0.9 V vcm and
       a tail near 1.25 V.
     - serious
     - Both take vcm from the pump's own buffer and load the tail with the
       ring's tail input and the DAC at mid-code.
     - ``gm`` and ``tail_noise`` testbenches at every corner.
   * - L12
     - The wake gate kept the clock off past 2 µs.
     - serious
     - On wake the gate opens once the wake count is within 2% and eight
       results show count 0.
     - Logic bench case ``standby_wake`` (gate open 0.90 µs after a 1% wake
       with the logic bench's plant), which also checks that a wake more than
       2% off keeps the gate shut until lock. The planted fault
       ``gate_without_wake_count`` is caught by it.
   * - L13
     - The DAC's monotonicity and the pump's matching could not fail without
       mismatch, off band-bank plates float, and the transconductor's gate
       filter took about 14 µs to settle.
     - minor
     - Mismatch rows for the DAC and the pump, and a filter bypass during the
       bias wait. On the drawn ring each off plate is held near vdd by a
       0.42/1.5 µm pMOS while its band bit is off, weak enough that the plate
       floats at the ring's frequency. Its lowest level is about 0.78 V, so
       the switch's drain stays above vss, while its peak lies above vdd and
       forward-biases the holder's own drain near the top of each cycle (see
       the ring's notes).
     - Rows ``dac_monotonic_samples`` and ``pump_mismatch_samples`` (10
       samples at tt), row ``gm_settle``. The lock bench's creep run reads
       +0.061% per e-fold of running time at tt and +0.028% at ss_hot on the
       drawn ring (loop bench on the circuits of commit 6c5b278, extracted
       ring), and the run from lock at tt drifts to −128 ps after the ring's
       start (see the loop notes).
   * - L14
     - The lock run's preset came from a tuning deck with lumped loads, and
       the ring ran 2% slow of it at ss_hot.
     - serious
     - The lock run counts the ring in the whole-PLL deck with the loop held
       open, the way the calibration counts it, and prints the preset error
       from the held cycles of the lock run itself.
     - Loop bench (``preset_error_pct``).
   * - L15
     - Between PFD pulses vprop held 110 mV above vcm at ss_hot and jumped at
       the reference's falling edge.
     - serious
     - The path was the transconductor's slow followers, which held vprop up
       through the large input gate and made the vcm buffer ring. The smaller
       input pair and the short feedback sink removed it.
     - ``cp_t2d`` testbench (row ``vprop_rest``, 1.1 mV at tt). The lock run
       saves vprop, vcm, up, dn and the tail current and plots two locked
       cycles of them. The jump at the falling edge of ``ref`` did not appear
       in the pump testbench with either version of the blocks.

Review of the locked loop
-------------------------

The loop that locks at every corner in the two-run form was reviewed from the
netlists of the PFD, pump and transconductor, from the PFD and pump driven
across skew, and from loop-gain probes of the tail chain at every corner. The
findings of the proportional path are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At zero skew the pass gate lifted ``u2`` to only 1.13 to 1.18 V, so
       ``upb`` fell to 0.64 to 0.82 V and the up switch into vprop passed
       almost no charge while dn passed 12.4 to 13.0 fC. Zero net charge sat
       at fb +38 to +47 ps. The balancing gates were 3 µm, sized for an older
       3 µm up switch.
     - serious
     - Both outputs of each side now end on one delayed reset edge through
       matched first gates (``pu`` and ``pd``), the up switch's gate is a
       full-swing inverter after ``pu``, the pass gate is gone, and the
       balancing gates are 6 µm pfets and 3 µm nfets. Zero net charge now
       lies within ±20 ps at every corner. The up side still forms only about
       half of Icp times the overlap against 60 to 64% for dn, so the
       charges at zero skew differ by 14 to 26%. A dummy of the ``dnb``
       inverter's gates on ``up`` keeps the converter's sign within a few
       ps of zero error.
     - ``pfd_cp`` testbench, rows ``pump_zero_ps`` (met), ``pump_balance``
       (listed) and their mismatch twins.
   * - M2
     - The charge against skew rose 1.5 to 1.65 times the held Icp within
       ±20 ps and 2.3 to 2.4 times from 0 to +50 ps, because the late side's
       pulse shrank as fb came later. The loop ran at 3.19 to 4.42 MHz.
     - serious
     - The common reset edge ends both pulses together, which brings the
       slope within ±20 ps to 1.31 to 1.36. A slope of 1.0 to 1.05 needed a
       first gate at full swing for the late side, which made the reset
       overlap 160 to 190 ps at tt and breaks the 150 ps row at ss_hot (see
       the PFD's notes, attempts against the reset overlap).
     - ``pfd_cp`` testbench, rows ``pump_slope`` and ``pump_slope_min``
       (listed). Model bench rows ``bandwidth_low``, ``bandwidth_high`` and
       ``peaking``, now met at every corner (2.05 to 2.61 MHz, at most
       1.02 dB).
   * - M3
     - The transconductor's vcm-side follower loop had 6.8° of phase margin
       at ff_cold, and a 10 fC kick left a 151 MHz ring of 1.6 µA on the tail
       for 22 ns.
     - serious
     - The vcm side has no follower any more. Its input's drain drives the
       feedback sink and the output copy directly, and their gates are the
       loop's dominant pole.
     - ``local_loops`` command bench, rows ``gm_margin`` and
       ``gm_gain_margin``, with the loop broken at a gate and by double
       injection, pump idle and held. ``gm`` testbench row ``gm_tail_ring``
       after a 10 fC kick. Loop bench ``tail_ring_na`` over the cycles from
       lock.
   * - M4
     - The vprop-side follower loop had 7.0 to 13.7° of margin, and at
       ff_cold ``x1`` rang near 1 GHz after every pump pulse.
     - serious
     - A 2.6 pF MIM capacitor on ``x1`` sets the loop's dominant pole, and the
       follower runs at 40 µA with its body on its source.
     - As M3.
   * - D5
     - A pump slope of 0.8 to 1.25 and the Kprop count's ±10% quantization
       spread ζ from 0.86 to 1.65.
     - minor
     - Kprop is counted over 32 reference cycles, and the model bench prints
       the bandwidth and peaking with the pump's slope at 0.8 and at 1.25 of
       the held Icp. At 1.25 the loop stays inside the rows (at most
       2.81 MHz and 1.64 dB), but at 0.8 it falls to 1.32 to 1.40 MHz, under
       the 1.5 MHz row, so the design point sits low and a pump made linear
       must come with a higher alpha.
     - Model bench (``bw_low_slope_mhz``, ``bw_high_slope_mhz``,
       ``peaking_slope_db``), ``tests/test_model.py`` and the logic bench
       (held counts of 32 cycles).

Review of the proportional path's plan
--------------------------------------

The plan for M1 to M4 and D5 was reviewed before the circuits changed by a
reviewer who saw only the specification, the architecture and the plan, and
who worked its cases by hand and on small decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At vprop = vcm − 0.3 V the vprop-side input had almost no headroom
       (its source near 0 V at ss, −40 °C, 1.71 V), and a rebuilt copy lost
       half of its Gm at tt.
     - serious
     - The linearity is judged at both ends of ±0.3 V. The new
       transconductor holds 1.6 to 5.5% at the three corners. At ss, −40 °C
       and 1.71 V, a crossing outside the sign-off's corners, Gm at −0.3 V
       still collapses.
     - ``gm`` testbench row ``gm_linearity``. The crossing stays listed
       under ``crossings``.
   * - P2
     - The chain from ``x`` through a follower to a 40/4 µm sink gate did not
       fit under 1.71 V at ss, −40 °C, which left the pMOS source 0.1 V.
     - serious
     - The vcm side's sink gate is driven from ``x2`` directly.
     - ``local_loops`` (margins with the pump held at ±0.3 V), ``gm``
       testbench.
   * - P3
     - A break with an inductor and a capacitor at the sink's gate removes
       that gate's capacitance from the slow node, which read 76° where
       double injection read 42.5°.
     - serious
     - Every loop is run both ways and the smaller margin is printed.
     - ``local_loops`` command bench and ``tests/test_local_loops.py``.
   * - P4
     - A held pump at the loop's code saturates vprop, so a slope against
       the held current at that code reads high.
     - serious
     - The held current is measured at the trim's hold code 4 and scaled by
       the loop's code over the hold code, as the trim assumes.
     - ``pfd_cp`` testbench.
   * - P5
     - With no skew points inside ±20 ps, a pump twice as steep below 4 ps
       passes a slope taken over ±20 ps.
     - serious
     - Points at ±5 and ±10 ps, and the slope between adjacent points.
       Points at ±2 ps were left out, because the time step moved single
       charges by up to 0.4 fC.
     - ``pfd_cp`` testbench (``step_min``, ``step_max``).
   * - P6
     - A fall-back trim with a forced small skew cannot count Kprop to ±5%
       within the cold-lock time and needs a calibrated delay.
     - serious
     - Dropped. The pump's rows stay listed while they are missed.
     - None.
   * - P7
     - Ten fixed seeds test a 3σ budget of the zero-charge skew weakly.
     - minor
     - The samples' mean and σ are given in the PFD's notes. The row holds
       every sample within ±20 ps.
     - ``pump_zero_ps_samples``.
   * - P8
     - Up and dn charges within 20% of each other pass a pump whose two sides
       form equally partially.
     - minor
     - The testbench prints each side's charge against Icp times the overlap
       (``up_form_pct``, ``dn_form_pct``).
     - ``pfd_cp`` testbench.
   * - P9
     - The 32-cycle Kprop counts add 0.64 µs to cold lock, and 1.28 µs once
       each count is taken in the order A, B, B, A.
     - minor
     - The model bench's cold lock grew by 0.48 to 0.64 µs at its worst N.
       Counting in the order A, B, B, A later added 2.1 to 2.5 µs more,
       because the Kdac counts are doubled as well (13.56 to 13.78 µs, model
       bench at every corner on the sources of commit f6feb21).
     - Model bench ``cold_lock_us``.
   * - P10
     - A cold lock that ends in cal_fail after 4.5 µs would read 4.5 µs and
       pass.
     - minor
     - A cold start that never locks reads its whole run of 80 µs, and a
       wake that never settles its whole run of 8 µs, with the cause in the
       log.
     - ``tests/test_plant.py`` (stand-in runner).
   * - P11
     - The standing current must stay well above 0.3 V over the degeneration,
       and the tail ring needs a limit.
     - minor
     - 70 µA against 48 µA of signal. The ring's limit of 100 nA is a
       modulation index of about 10⁻³ at 150 MHz, about −66 dBc.
     - ``gm_tail_ring`` row.

Review of the loss-of-lock rules and the sign-off's cost
--------------------------------------------------------

The same review of the locked loop ran cases of the logic bench's plant that
the project's bench did not run and counted the sign-off's CPU. A second
reviewer then tried to break the revised rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M5
     - A ring speed step of a few percent while locked at N = 24 gave eight
       ``ovr`` cycles, and the logic reran the whole calibration (about
       8.5 µs) with the gate open for eight cycles.
     - serious
     - ``ovr`` with the word inside its clamp slews the word and keeps the
       band and trim. Calibration restarts only after 64 cycles at the clamp
       or an ``ovr`` run longer than a slew across the clamp range. Steps of
       ±4.2% relock in 2.3 to 3.9 µs with no calibration (logic bench,
       RTL around the model's nominal plant, sources of commit bdbd15a).
     - Logic bench case ``supply_steps`` at N = 12 and 24
       (``slew_relock_us``).
   * - M7
     - ``locked`` stayed high with 2.3 to 2.5 ns of error at N = 12, and
       ``lol`` was a two-cycle pulse that nothing recorded.
     - serious
     - ``locked`` falls on ``ovr`` or on two counts of two steps or more in
       a row. ``status.lol`` is sticky until written 1, and
       ``status.losses`` counts losses of lock.
     - Logic bench case ``supply_steps`` (reads ``locked``, ``status.lol``
       and the counter after each step).
   * - D1
     - Under a slew rule alone, a stopped fb would climb the word to its
       clamp over 349 to 628 cycles with the gate open.
     - serious
     - A result with ``ovr`` and a count of 0 is lost feedback: the gate
       closes and calibration restarts at once. The gate follows a ±5%
       window around the last locked word during a slew and reopens by the
       wake rule.
     - Logic bench case ``feedback_stop`` at N = 12 and 24, ÷1 and ÷8 (gate
       shut within two cycles). Row ``t2d_lost_fb`` (the converter's count
       of 0 with fb stopped or late, on transistors).
   * - D2
     - A 50 mV droop between the two Kprop counts at ss_hot read Kprop 1.75
       times high, and nothing noticed it.
     - serious
     - Every trim count is taken in the order A, B, B, A and recounted when
       the two A counts differ by more than one count and by more than 1/8
       of the difference. Kprop must lie within 24 to 512 counts. With a
       step inside any count, α stays within 0.178 to 0.225 and ζ within
       1.10 to 1.28 (logic bench, model plant, sources of commit ba044e1).
     - Logic bench case ``trim_steps`` (a step of each sign inside each
       count). The lock bench's trim counts in the same order.
   * - M8
     - The lock bench ran only at N = 24, and at N = 16 it stopped in the
       stand-in fit, whose windows were fixed times.
     - serious
     - See the lock bench at other N in ``doc/``.
     - ``make lock`` at N = 12 and 16, tt.
   * - M9
     - The lock and model benches killed their ngspice runs after 15 to 75
       minutes of wall time, so a loaded machine voided every loop row.
     - serious
     - Every deck of both benches runs through one runner
       (``model/spice.py``) that ends a run only at its own stop time or at
       a CPU limit (``RLIMIT_CPU``) about three times the deck's measured
       CPU. The sign-off's ``minutes`` stays the outer limit.
     - Loop bench at tt on a machine with a load of 9 to 14, with the same
       figures as the CI run on commit 98766c8 (``doc/notes/loop.md``).
   * - D3
     - The model's agreement needs a step on transistors that the two-run
       form does not name.
     - minor
     - A step ridden in the run from lock was measured and not kept: its
       step must stay inside full scale (0.57 ns at ss_hot), the model
       error grew from 5.0 to 6.4%, and it saved 44 s of CPU (loop bench at
       tt, schematic, sources of commit 029ac8b with the step added). The
       separate 25-cycle step run stays.
     - Loop bench ``model_error_pct``.
   * - M6, D4
     - The sign-off took about 30000 s of CPU, and the runs still to come
       would not fit CI's 120 minutes.
     - serious
     - CI prints each bench's CPU and the sign-off's total. The model
       bench's decks stop at their last measured edge and skip what the
       bench does not use (about 960 to 600 s a corner, every figure the
       same), and the planted pump fault's reruns with it. The sign-off took
       26890 s of CPU in the CI run on commit bdbd15a, down from about
       31000 s, and is still above 18000 s. The README gives it by bench.
     - CI's CPU table.

One case stays open. The ±5% rule bounds the word, not the output
frequency, so a ring speed step larger than 5% passes the stepped clock
until the slew carries the word out of the window: after a −9% step at
N = 24 the gate shut 116 cycles after the step (logic bench case
``slew_window``, model plant, sources of commit bdbd15a). A supply step of 50 mV stays near 4%.

Review of the built loop: bias noise and the integral path
-----------------------------------------------------------

The loop with its drawn ring was reviewed from a clean-clone CI run, the lock
transients at every corner, the jitter notes and the range bench's output.
The plan for the first three findings below (stacked bias diodes, a longer
tail pair, a higher count-0 floor with a gear-up) was then given to a reviewer
who saw only the specification, the architecture and that plan, and who
reported only faults shown with a failing case (F1 to F7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - One 5/0.3 µm nMOS diode on ``ifix`` and the ``pbias`` pair drove the
       gates of all 60 starvers, so the starving current's relative noise
       was that of one small device: −130.8 dB/Hz of s²·Si/I² at 0.1 MHz at
       tt, and 20 to 35 ps of the jitter estimate.
     - serious
     - Open. The first attempt made the ``ifix`` diode and its copy into
       ``pbias`` eight parallel stacks of eight starver units in series, the
       ``pbias`` diode two stacks of two, and the tail pair twice as long and
       wide. The ring's bias devices fell by 17 to 18 dB at 0.1 MHz, the row
       read −144.5 dB/Hz and the estimate's bias line 4.7 to 5.7 ps. That
       bias settled too slowly after a DAC step for the trim's 12 ns wait,
       and the loop bench's Kdac counts failed their A, B, B, A check at
       ss_hot (CI try on commit 2108e36), so the ring keeps the first cut's
       bias. The row and the jitter row stay listed.
     - ``starve_noise`` row at every corner; ``jitter`` row
       (``rj_fixed_ps``).
   * - P2
     - The count-0 floor of 1/256 of a DAC step left a third of the designed
       integral gain. After an 8% ramp over 200 µs at N = 12 the error stayed
       at 193 to 234 ps with ``locked`` high for 207 µs (logic bench ramp
       case on the sources before the change).
     - serious
     - The floor is 1/128 of a DAC step, and d doubles, up to one DAC step,
       after 16 count-0 results of one sign. The ramp's worst error is 27
       and 42 ps, and a preset 0.05% off settles in 68 to 79 cycles instead
       of 465 to 890. The integral corner rises from 40 to 78 kHz to 81 to
       171 kHz, still about half of the designed 0.35 MHz, because the relay
       step is a fixed share of a DAC step while the trim scales the count
       path by m and Ki.
     - Logic bench case ``ramp``; model bench ``integral_corner_khz``,
       ``wander_ps``, ``peaking_db``.
   * - P3
     - The ten cycles from lock started at a word 0.04 to 0.07% off the
       transistor ring's own, and drifted to −119 ps (tt) and −93 ps
       (ff_cold).
     - serious
     - The run from lock starts at the word counted on the transistor ring
       at the settled code, and prints its static error and wander.
     - Loop bench ``from_lock_static_ps`` and ``from_lock_wander_ps`` at
       every corner.
   * - P7
     - At ss, 1.71 V and −40 °C the held PFD output reached only 0.54 V at
       the first point of its window, and the transconductor's vprop input
       ran out of headroom (``gm_linearity`` 98%).
     - serious
     - The hold was late, not overpowered: the 0.42 µm set devices of the
       hold now are 1 µm wide, and the held output reaches 90% of vdd in
       0.65 ns at ss_cold. The transconductor's input needs about 0.1 V less
       gate drive there, which no sizing of the present input gives without
       costing Gm, tail noise or the ripple pole, so a new input stage is
       needed and the crossing stays listed.
     - Crossings' rows ``pfd_hold`` and ``gm_linearity`` at ss_cold.
   * - F1
     - A long-L diode of the starver's W/L mirrored into short starvers
       moved the ratio from 0.370 at 70 µA to 0.539 at 175 µA and by ±13%
       over temperature; drawn that way, the ring gave no clock at code 256.
     - serious
     - Stacks of the starver's own unit held the stage current over the
       ``ifix`` current within 2.6% of the first cut's at every corner and
       from −40 to 125 °C, in the attempt that was taken out again (P1).
     - Ring notes, mirror ratio table; ``ring`` rows on the extraction.
   * - F2
     - Area scaling overstated the long diode's gain (10.9 dB at 1 MHz), and
       the starvers' own gate noise was not counted.
     - serious
     - The attempt of P1 used stacked units. The noise bench prints the
       stage's own starver and inverter apart (``starve_stage_dbhz``),
       because they belong to the ring's line.
     - ``starve_noise`` bench.
   * - F3
     - A row of "worst from 0.1 to 10 MHz at −150 dB/Hz" on a 1/f source
       cannot be met by area alone.
     - minor
     - The row keeps the tail row's form and limit and stays listed with its
       figure; the jitter row judges the integral.
     - ``starve_noise`` and ``jitter`` rows.
   * - F4
     - A 36 times larger pMOS diode put the ``pbias`` pole near 18.5 MHz at
       ss_hot, which would raise the bandwidth over 3 MHz at the trim's
       spread.
     - serious
     - In the attempt of P1 the ``pbias`` diode stayed at two stacks of two
       units, and the starving current's t50 after a tail step still grew by
       2 to 3 ns. With the larger tail pair that was enough to break the
       trim's counts at ss_hot, and the attempt was taken out.
     - Ring notes, proportional step table; loop bench at ss_hot.
   * - F5
     - A gear-up after 8 count-0 results of one sign trapped the relay in a
       limit cycle of 14 ps rms, because its half-period is 12 results.
     - serious
     - The run is 16 results. Runs of 4 and 8 wandered 12 to 26 ps in the
       sweep.
     - Model bench ``wander_ps``; filter testbench cases.
   * - F6
     - The relay's gain grows as the in-lock noise falls, so a floor of 1/64
       peaks over 2 dB.
     - serious
     - The floor is 1/128: 1.35 to 1.62 dB of peaking with the in-lock noise
       of the bandwidth rows.
     - Model bench ``peaking_db``.
   * - F7
     - Under in-lock noise the gear-up keeps d above its floor part of the
       time, which no figure shows.
     - minor
     - Not printed yet.
     - Listed in ``signoff/pending`` as ``relay_gear_share``.
