Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked cases through it by hand and reported only faults that they could
show. A second reading of the plan against the specification added three more
cases (S1 to S3). Each row gives the failing case, its severity, the fix, and the
test or run that covers it. "Not built yet" marks a part that a later landing
adds; such a part also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The divider reset and the idle power-down were outputs of logic clocked by
       those dividers, so neither could be released, and the divider phases after
       a wake were random.
     - serious
     - ``rst_n`` holds every divider and ``rst_sync`` releases them on the 5 GHz
       clock; the clock path stays powered in idle.
     - lane bench, from ``rst_n`` with PRBS order checked at the far end;
       ``make clocks`` (release at two phases of CK5); the ``logic`` bench's
       idle and wake case, closed around the model (4.94 µs to checker lock)
   * - R2
     - Chopped one-bit decisions averaged across polarities leave the comparator
       offset as a dead band.
     - serious
     - Flip code of each polarity, midpoint set; chopper ahead of the averager;
       comparator inputs of 10 µm² or more.
     - duty row, 6 mismatch samples a corner (``duty`` bench, worst 0.020,
       0.030 and 0.021 UI at typical, slow and fast); comparator inputs of
       20 µm² a side, offset σ 1.9 mV over those samples; the ``logic``
       bench's +3σ and −3σ cases around the model (σ 2.34 mV, the largest
       of the seven corners of ``cmp_sa_tb``): flip codes 5 and 23, code 14
       either way
   * - R3
     - A noiseless centre-sampling scan clips at the sweep ends.
     - serious
     - Errors counted 0.20 UI early and late; centre set only when both region
       edges are inside the sweep, else the detector's code is kept and
       ``scan_clipped`` set.
     - ``logic`` bench, around the model of the typical blocks with the 45/55
       bench clock: a scan over post 2 to 3 finds the region from code 9 to 17
       and sets code 13, and a scan over post 3 to 4, whose region runs past
       the sweep, sets ``scan_clipped`` and keeps the detector's code 14
   * - R4
     - Predriver and output-pair levels saturate at one corner and pass BVCEO at
       the other.
     - serious
     - Emitter follower ahead of each predriver; predriver high level VCC − 0.65 V
       to VCC − 0.4 V with a Vbe-tracking shift.
     - ``device_stress`` row at every corner; driver bench Vce range of each
       output device
   * - R5
     - A closed-loop duty bench would run for hours.
     - serious
     - Flip codes found with the detector on DC levels from the averaged clock
       path, then a 30 ns clock-path run; the closed loop becomes a make target.
     - ``duty`` bench: a four-segment probe run at two codes and both
       polarities, the comparator's offset alone, then a 3.4 ns run at the
       midpoint code, about 2 CPU minutes a sample; ``make duty-loop`` runs
       the closed loop; CPU time of each bench in the README
   * - R6
     - The energy table left out the emitter followers and level converters.
     - moderate
     - Budget redone with every block.
     - ``energy`` row; the lane bench prints each supply group's current
   * - R7
     - Falling-edge capture at the logic-to-TSPC crossing halved the window.
     - moderate
     - Capture on the next rising edge, 3.2 ns; ``ser_data`` constrained against
       it.
     - flow setup and hold slack rows (``flow`` bench, +0.50 and +0.057 ns,
       extracted layout); the lane bench centres
       each data word on the first TSPC stage's capture edge and fails when an
       edge falls within a quarter word of a data change
   * - R8
     - The detector's level-shift divider sat outside the chopper.
     - moderate
     - The chopper swaps the clock ahead of the averager.
     - duty row mismatch samples, with the chopper of ``dcd_avg`` ahead of its
       RC network and divider
   * - R9
     - The model had no duty path for the logic to close the loop around.
     - moderate
     - High-time error against code and detector gain and offset come from block
       simulations.
     - ``model_agreement`` row at every corner; the ``blocks`` and ``lane``
       benches train the logic against the duty path of the duty probe (high
       time and detector level against code, comparator offset), and the
       ``logic`` bench runs its duty cases against it
   * - R10
     - A 127-bit run compared bits that still carried start-up history.
     - moderate
     - About 250 bits sent and the last 127 compared.
     - lane bench prints bits sent, the first data at the far end and the start
       of the compared window, and fails when fewer than 100 UIs of settling fit
   * - R11
     - Peaking at m = 0.41 overshoots about 3%.
     - minor
     - m between 0.3 and 0.35.
     - block benches of ``latch_cml_pk`` and ``mux_pdrv`` report step overshoot
   * - R12
     - pre + post of 16 or more inverts the long-run level.
     - minor
     - The register block clamps pre + post to 14 and flags it.
     - ``logic`` bench case writing pre 7 and post 15, stored as pre 0 and
       post 14 with the clamp flag; the driver bench's largest de-emphasis
       uses post 14
   * - R13
     - The duty recheck wrapped at the code range ends.
     - minor
     - Saturate, and raise ``cal_fail`` at an end.
     - ``logic`` bench case with a stored code of +30 and a clock path that
       moved past the top during idle: the recheck saturates at +32 and raises
       ``cal_fail``, with no wrap
   * - R14
     - The comparator sampled the averager's ripple at a fixed phase.
     - minor
     - Two-pole averager.
     - ``duty`` bench ``ripple_mv`` at the comparator input (2 to 12 µV over
       the samples); ``dcd_avg_tb`` ripple, 0.013 to 0.017 mVpp at seven
       corners
   * - R15
     - The detector divider ratio assumed a clock near VCC.
     - minor
     - Clock taken from the VCC-referenced buffer, average divided to about
       0.7 V.
     - ``dcd_avg_tb`` gain, 0.86 to 1.09 mV/ps at seven corners; ``duty``
       bench ``detector_gain_mv_ps``, 0.80 to 0.97 mV/ps over the samples
   * - R16
     - A 10 µm termination carries exactly 1.2 mA/µm.
     - minor
     - 12 µm wide rppd.
     - ``ffe_drv`` schematic and datasheet current density
   * - S1
     - The margin scan needs the receiver to sample early and late, but no port
       tells it to, so a later receiver would count both at the centre.
     - serious
     - A registered output ``rx_phase[1:0]`` (centre, early, late) with a stated
       settling time before errors are counted; the bench receiver obeys only
       that port.
     - ``lane_ctrl`` drives ``rx_phase``, and the model's receiver in the
       ``logic`` bench samples 0.20 UI early or late only when that port says
       so; the scan cases count errors that way
   * - S2
     - In idle the output pair's emitters float near 2 V, which an sg13_lv tail
       switch can't take, and stress was checked only during PRBS.
     - serious
     - Driver tail switches are sg13_hv, and the latches, muxes and predriver
       clamp their tails when ``nb`` is at 0 V.
     - idle cases of the ``ffe_drv``, ``mux_pdrv``, ``latch_cml`` and
       ``latch_cml_pk`` block benches at ``nb`` = 0 V, run at typical, slow
       and fast; ``make lane-idle``, the whole lane with ``pd`` high from 14 to
       24 ns of a 40 ns run: stress 0.957, 0.890 and 0.997 at typical, slow and
       fast (the pre tap's predriver Q9 at 1.396 V, 12.7 ns after the wake at
       fast), with the final mux extracted
   * - S3
     - A ±3-step wake recheck can miss a flip code that moved during idle.
     - moderate
     - Each polarity is rechecked by a binary search over the whole range,
       12 decisions or 1.8 µs.
     - ``logic`` bench idle and wake case, with the flip codes moved by four
       codes during idle and found again

Review of the first lane
------------------------

The first transistor lane was reviewed against its own runs (L1 to L8). The
plan as changed by that lane had a review of its own, whose cases C1 to C7 follow.
Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - L1
     - The typical lane run stopped at 30.5 ns with a NaN inside an npn13G2 of
       ``ck_dcc``, and with self-heating off everywhere at 33.9 ns with a time
       step too small in the first ``ck_buf``.
     - serious
     - ``ck_buf`` rebuilt as a cascoded pair with resistive loads and emitter
       followers, without the cross-coupled pull-downs. The cascode bases of
       ``ck_buf`` and ``ck_dcc`` sit 0.2 V below VCC, so no base-collector
       junction is forward by more than 0.41 V. Every npn13G2 with self-heating
       off carries ``dtemp`` for its own dissipation, the driver, final muxes
       and predrivers included, whose self-heating printed a NaN on the first
       iteration and cost the slow corner its operating point. The lane keeps a
       largest step of 5 ps, since 10 ps made the trapezoidal rule ring.
     - lane bench at typical, slow and fast, each run to its end at 35 ns;
       clock-path run of 45 ns at each corner
       (``benches/blocks/clock_duty_tb.sp``)
   * - L2
     - The single data bias net sat at 0.39 V in the lane against 0.46 V in the
       driver bench, so the driver carried about 7 of its 16 mA. One diode fed
       22 pF of gates and had not settled by the end of the ramped operating
       point.
     - serious
     - ``bias`` sends a current to one diode and capacitor for each group
       (clock path, driver, final muxes, 5 GHz latches, serialiser).
     - ``bias_tb`` group currents at each corner; lane bench
       ``driver_current_ma`` against the driver bench, and each group's supply
       current
   * - L3
     - Duty code 0 passed the bench's 45/55 clock to the line, and the pads'
       crossings split into two groups 30 to 60 ps apart.
     - serious
     - The lane bench uses the code that centres the final muxes' clock in the
       clock-path sweep of ``make clocks`` at its corner (14 typical, 13 slow,
       14 fast).
     - lane bench ``crossing_split_ps`` at each corner (0.55, 1.00 and
       0.80 ps); ``make clocks``
   * - L4
     - A lane run cost 4 to 5 CPU seconds a bit, and the 32 source flip-flops
       were 1088 of the deck's 2483 MOS devices.
     - serious
     - PWL data through 200 Ω with 50 ps edges, centred on the first TSPC
       stage's capture edges and checked against each of them; 350 UI run; the
       bench clock given as the first and third harmonics of a square wave,
       which sets no breakpoints. Step, method and tolerances were tried and
       are recorded in ``doc/notes/lane-cpu.md``.
     - lane bench ``cpu_s_per_bit``, 3.7 to 4.8 in CI against 2.5 and pending; the
       README's table of CPU minutes
   * - L5
     - Device stress was 1.03 at the fast corner, from the predriver's Vce of
       1.45 V and a ``div2_tspc`` node pushed past the rail.
     - moderate
     - The predriver's shift below VCC no longer falls with temperature; the
       TSPC dynamic nodes carry small capacitors.
     - ``device_stress`` row at each corner (0.94, 0.89 and 0.98 after the
       same repair in ``mux2_tspc``); ``mux_pdrv``, ``div2_tspc`` and
       ``mux2_tspc`` benches at five corners
   * - L6
     - The driver bench reported only the output pairs' Vce.
     - moderate
     - The driver bench reports the stress of every device of its deck with
       ``minpex.measure.stress``.
     - driver bench ``stress_ratio`` at each corner
   * - L7
     - Block benches carried hand-typed PWL of hundreds of points; the driver
       bench kept its own measurement code; ``ffe_drv`` drew its unit 32 times.
     - moderate
     - Pulse sources and repeated PWL in the benches; one measurement module
       with its tests; ``ffe_unit`` placed as an instance array.
     - ``make test``; block benches before and after at typical
   * - L8
     - ``ck_dcc`` held rppd 0.116 µm long, under the 0.50 µm minimum, and
       ``ck_buf`` a negative resistance at its outputs.
     - moderate
     - R5 and R6 of ``ck_dcc`` are 3 µm by 0.885 µm. The pull-down pair of
       ``ck_buf`` is gone, and its bench keeps the real part of the output
       impedance up to 50 GHz (at least 20.8 Ω).
     - ``ck_buf_tb`` and ``ck_dcc_tb`` at each corner
   * - C1
     - CI would not finish in 30 minutes once the duty row and its fault run.
     - serious
     - Lane run without source flip-flops, and the table of CPU minutes by bench
       in the README.
     - that table, and CI's own time: 57 minutes in a clean clone with every
       row and fault of the specification built (38 minutes of it in the
       specification rows, set by the fast lane run, and 17 in the faults),
       above the 30 aimed at
   * - C2
     - Restoring bias restores more than the driver's current, and the energy
       may pass 22 pJ/bit.
     - serious
     - The lane bench prints each group's supply current; the clock path comes
       down from 33.7 mA to about 17 mA.
     - ``energy`` row (20.7 pJ/bit at typical) and the group currents at each
       corner
   * - C5
     - The duty code might run out of range at the slow corner, or one code
       might move the pads by 3 to 5 ps.
     - moderate
     - ``make clocks`` reports the centring code and the movement a code at each
       corner.
     - clock-path sweep: codes 14, 13 and 14, at most 1.05 ps a code
   * - C3
     - An open spiral passes DRC, LVS and the drawn block's row.
     - serious
     - A test extracts the drawn spiral alone as plain metal and fails unless
       both ports are one net; the Grover model and the layout script use one
       segment list.
     - ``tests/test_spiral_layout.py``, and the layout fault
       (``tests/faults/spiral_via_left_out.patch``) that it catches under
       ``signoff run signoff/mux_pdrv.toml``
   * - C6
     - A spiral on the other side of its load resistor barely moves the model.
     - moderate
     - The model's fault is the post tap's pair wired uncrossed at the driver,
       which turns de-emphasis into boost.
     - ``tests/faults/ffe_post_uncrossed.patch``, caught by the
       ``model_eye_height`` row (the model's eye closes, −138 mV at typical)
   * - C7
     - No run checked the logic's bit order on the transistors.
     - moderate
     - The lane bench builds its data from ``lane_ctrl``'s own ``ser_data`` in
       Icarus, after training around the model, and compares the far end with
       PRBS7 itself.
     - ``prbs_errors`` row at every corner
   * - C4
     - A duty-path fault would crash the duty bench instead of failing its row.
     - serious
     - A flip code at a range end, or a comparator that never flips, is a
       measured result that the bench prints with ``range_end`` and the duty
       error at the code where the search stopped; the bench exits non-zero
       only on a failed simulation or a missing file.
     - the duty fault (``tests/faults/dcd_chop_one_net.patch``, a chopper that
       swaps one of its two output nets), run by ``signoff run``

Review of the built lane
------------------------

The built lane was reviewed once more at the edges of its operating range, with
the crossed corners of ``doc/crossed_corners.rst`` (A1 to A6). Block-bench
figures are from the schematic netlists. The driver, duty and lane benches
simulate the extracted ``mux_pdrv``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The driver's pairs had their collectors on the line, so the main pair's
       Vce and the predriver's off device together needed about three Vbe less
       0.2 V, 2.75 to 2.8 V at 0 °C against twice 1.4 V. The main pair reached
       1.403 V at ``fast_slowpassive`` (``mux_pdrv_tb``) and 1.384 V at
       ``slow_cold`` (``ffe_drv_tb``), and the predriver 1.396 V in
       ``make lane-idle`` at the fast corner.
     - serious
     - A common-base cascode a side (2 x 8 emitters) between the pairs and the
       line, its base 0.25 V below VCC on an rppd divider held by 0.6 pF to VCC.
       The predriver's shift rose to about 0.75 V (R3 222 Ω with R6's 0.97 mA),
       and R10 (113 Ω) under the followers' collectors takes 0.16 V off their
       Vce, since the mux output dips at every clock crossing.
     - ``mux_pdrv_tb`` and ``ffe_drv_tb`` at the four crossed corners (largest
       stress 0.949, the follower at ``fast_slowpassive``); ``driver`` bench
       and ``driver_stress`` row at every corner; ``device_stress`` row of the
       lane at every corner
   * - A2
     - One predriver serves pairs of 16, 8 and 4 emitters a side, so the pre and
       post predrivers were lightly loaded: 35% and 31% overshoot on a data
       step against 5.8% for main, and the pre tap 0.04 V above main.
     - moderate
     - 16 dummy emitters on each pre input and 8 on each post input, emitter
       and collector on the cascode's emitter, plus 55 fF of cap_cmim on each,
       for the main pair's diffusion capacitance that unbiased junctions lack.
       The mux output's 45% is a glitch at each clock crossing, not a step
       overshoot (``doc/notes/mux_pdrv-follower.md``).
     - ``mux_pdrv_tb``, three predrivers into one driver: overshoot 5.5%
       (main), 2.8% (pre) and 2.6% (post) at typical, and at every crossed
       corner in ``doc/crossed_corners.rst``
   * - A3
     - The 5 GHz input's common mode was set only by the source. AC-coupled
       from a ground-referenced source the pins sat at 0 V and the first
       buffer swung 0.04 mV at typical, and no range was stated.
     - serious
     - The centre tap is fed through 5 kΩ from about VCC − Vbe − 0.25 V (a
       diode-connected npn13G2 on 25 µA from ``nb``), with 1.4 pF of cap_cmim.
       The pin table states 1.1 to 1.5 V DC-coupled, and AC coupling onto the
       on-chip bias. The bias first pushed the duty row to 0.0488 UI at slow:
       a new mismatch draw of the final mux and predriver, which lay outside
       the duty loop (about 1.9 ps rms of high time). The detector now reads
       the main tap's predriver, which carries 1010 while the logic calibrates
       (doc/notes/duty-detector-tap.md).
     - ``clock_input`` bench with its ``clock_input_failures`` and
       ``clock_input_swing`` rows at every corner: 1.1 to 1.5 V and
       AC-coupled, no failing point and at least 294 mV a side at the seven
       corners; duty row with the bias in place, 0.0173 / 0.0198 / 0.0219 UI
       worst of six samples (``signoff sim`` at the three corners); logic
       bench case ``case_duty_pattern``
   * - A4
     - Self-heating was off in every npn13G2 with a ``dtemp`` that was wrong
       or missing: 1 K on the driver's main pair against 4 to 4.5 K of mean
       rise in a typical lane, and none on the 42 devices of ``latch_cml``,
       ``mux2_cml``, ``latch_cml_pk``, ``lvl_cmos2cml`` and ``rst_sync``.
     - moderate
     - ``make dtemp`` runs a shorter typical lane that saves each npn13G2's
       own dissipation, and ``tools/dtemp.py`` writes the kit's thermal
       resistance times that mean power into the cells. ``mux2_cml_tb`` now
       ramps its supplies from zero, since it did not start with the new values.
     - ``tests/test_dtemp.py``; every block bench once with self-heating on at
       typical (``doc/notes/self-heating-bound.md``): at most 0.8 ps of duty
       shift in ``ck_dcc``, 8.6 mV of ``latch_cml_pk`` eye and 0.7 mV of
       driver swing
   * - A5
     - ``lvl_cmos2cml``'s tail hung from a 0.72 VDD reference with the input
       low, 0.19 V at ``slow_cold``, so outp swung 31 to 48 mV less than outn.
     - moderate
     - M2 is driven from an inverter on the input inside the cell, the
       divider is gone and the pair is 10 µm. The tail sits at 0.41 V or more
       in both states.
     - ``lvl_cmos2cml_tb`` at the seven corners: outp and outn within 0.03 mV,
       largest stress 0.949 at ``fast_slowpassive``
   * - A6
     - Stress through idle and both ``pd`` edges was checked only by
       ``make lane-idle``, outside CI (0.997 at the fast corner).
     - serious
     - The driver bench's pre 7, post 7 case runs on into idle and back, with
       ``pd`` through 1 kΩ, and its ``stress_ratio`` covers that run. It
       caught a first cascoded predriver without R6, whose shift fell with
       the returning bias (1.449 V at typical, 1.505 V at fast).
     - ``driver`` bench and the ``driver_stress`` row at every corner
       (0.872 at typical and 0.899 at fast)
   * - V1
     - A failed duty calibration was printed as a passing duty error. With
       25.5 mV behind the chopper the flip codes are −11 and 32, a range end,
       and the pads at the code where the search stopped are about 0.030 UI
       from centre. A comparator that never flips gives code 0.
     - serious
     - Rows ``duty_range_end`` (at most 0) and ``duty_comparator_flips`` (at
       least 1) at every corner and mismatch sample. The bench still prints
       the duty error at the code where the search stopped, with the reason
       in a comment line.
     - ``duty`` bench at the three corners; the chopper fault
       (``dcd_chop_one_net.patch``) fails ``duty_range_end`` in all six
       typical samples and ``model_trained`` at the three corners, and
       names the latter, the shorter bench
   * - V2
     - The model's eye rows ignored a failed training. With the chopper fault
       the logic ended in ``cal_fail`` at midpoint −9, and the model's eye at
       that code (about 88 mV and 0.57 UI) passed both rows.
     - serious
     - The ``blocks`` bench prints ``logic_trained`` (trained and no
       ``cal_fail``), held by the ``model_trained`` row at every corner. The
       eye rows are printed at the codes the logic left.
     - ``blocks`` bench at the three corners
   * - V3
     - The lane compared one PRBS7 period at one UI parity, the model two. At
       the lane's 1 ps split the two halves of the model's 254 bits differ by
       3% in eye height.
     - moderate
     - ``model_error_pct`` now compares the transistor eye with the model's
       eye over the same 127 bits (PRBS7 index and UI parity of the lane's
       window). The model's own eye rows keep both parities.
     - ``lane`` bench at the three corners; ``test_model.py`` window cases
   * - V4
     - ``crossing_split_ps`` gated nothing, though the README gave it a limit.
       With the logic's midpoint fault the logic sets code 28 instead of 14 at
       typical, about 10 ps of split, which no lane row held.
     - moderate
     - Row ``crossing_split`` at most 4 ps (the duty row's 0.04 UI) at every
       corner.
     - ``lane`` bench at the three corners
   * - V5
     - The model's pulse deck and the driver bench drove the final muxes with
       the typical corner's clock at every corner: levels of VCC − 0.88 and
       VCC − 1.18 V and 35 ps (model) or 20 ps (driver) edges. At slow the
       clock path's own clock sits 54 to 63 mV lower with 25 ps edges.
     - moderate
     - Both benches measure ckmp and ckmn in a 1.2 ns run of the clock path at
       the corner's centring code and drive a 50% PWL clock with that common
       mode, swing and 20 to 80% edge (``clock_high_v``, ``clock_low_v``,
       ``clock_edge_ps``). The model's eye at slow moved by 0.03 mV, so the
       clock does not explain the model's 6% over the lane there.
     - ``driver`` and ``blocks`` benches at the three corners;
       ``test_measure.py`` clock cases (doc/notes/model-clock-levels.md)
   * - V6
     - ``bits_checked`` printed the constant 127.
     - minor
     - The count of received bits that the alignment compared is printed.
     - ``lane`` bench; ``test_lane_bench.py`` receiver cases with a known
       PRBS7 stream and one flipped bit
   * - V7
     - Only the duty code was found. The lane ran on pre 0 and post 10, the
       registers' reset values, which cold training keeps.
     - moderate
     - The model's training (``minpex/training.py``) runs a margin scan from
       reset over post 6 to 14 (``scan_training``), and the ``blocks`` and
       ``lane`` benches take pre, post and duty from it. Every post from 4 up
       is error-free over the whole sweep, so the scan keeps the stored post
       10 and the detector's duty code.
     - ``blocks`` and ``lane`` benches at the three corners (model): pre 0,
       post 10, duty 13, 13 and 14, each region cut at 17 codes
   * - V8
     - The benches imported each other in a circle (``lane.py``,
       ``blocks_model.py``, ``duty.py``) for the corner's volts, the code
       nets, the sources and the environment.
     - style
     - The shared deck pieces are in ``minpex/bench.py``, the clock-path deck
       and the duty probe in ``minpex/clock_path.py``, and the model's block
       runs and training in ``minpex/blocks.py``. Each bench imports only
       ``minpex``. The duty bench's decks and figures at slow were unchanged
       by the move.
     - ``tests/test_bench.py`` fails if a bench imports another
   * - G1
     - A wake after a margin scan reloaded the recheck's midpoint and dropped
       the scan's code. With the detector at −4 and the eye from −5 to 3 at
       post 11, the scan set −1, and a wake with a drift of two codes set −2
       instead of 1, with SCAN_RESULT unchanged and no flag.
     - serious
     - ``lane_ctrl`` keeps the scan's offset from the detector's code, dropped
       by reset and cold calibration, and a wake recheck loads its midpoint
       plus that offset, held at −32 and +31. A flip code at a range end still
       ends in ``cal_fail``.
     - ``make logic``, ``case_scan_wake`` (duty 1 after the wake, and +31 held
       for 30 + 3); logic bench case ``scan_idle_wake`` at typical (model):
       scan code 13 for detector 16, 17 after a drift of four codes
       (``doc/notes/lane_ctrl-wake-scan-offset.md``)
   * - G2
     - The PRBS checker never dropped lock. With the stream one bit late after
       training it stayed locked in READY and counted 32 833 errors in about
       1000 words, and in a scan one slip failed every later point.
     - serious
     - Lock drops after four words in a row with 16 or more of 64 bits wrong
       (a slipped PRBS7 word has 27 to 37), the checker reseeds, and STATUS
       bit 7 (lock_lost) is set until CONTROL.clear. READY returns to the lock
       step, and a scan fails a point without lock and waits up to 141 words
       for lock at the next window.
     - ``make logic``, ``case_slip`` (lock dropped after 9 words, READY again,
       193 errors; a scan with a slip still finds −5 to 3 at post 11); logic
       bench case ``slip`` at typical (model): dropped after 9 words, READY
       130 words later, 194 errors (``doc/notes/lane_prbs_check-lock-loss.md``)
   * - G3
     - A clipped region kept the detector's code even outside it. With the
       detector at −4, the sweep from −12 to 4 and the eye from −20 to −7 at
       post 11, the scan set −4, a point it had measured as failing, and
       reported ``trained`` with ``scan_clipped``. Its repair then ranked
       bounded regions ahead of wider cut ones, so around the typical model a
       scan over post 3 and 4 chose 10 codes at post 3 over the 17 that fill
       the sweep at post 4.
     - moderate
     - Regions rank by measured width, since a cut region is at least as wide
       as measured. At equal widths a bounded region ranks first, and of equal
       cut regions the post nearest the stored post, then the lower post. A
       bounded region sets its centre, and a cut one sets ``scan_clipped`` and
       keeps the detector's code only inside it, else its swept centre.
       ``scan_prediction`` in the logic bench follows the same rules.
     - ``make logic``, ``case_scan`` (equal cut regions by the stored post)
       and ``case_scan_outside`` (−10 at post 11, 10 cut codes ahead of 7
       bounded, equal widths); logic bench at typical (model):
       ``scan_clipped`` post 5 of 3 to 5, ``scan_outside`` code 12 for
       detector 7 (``doc/notes/lane_scan-region-ranking.md``);
       ``tests/test_logic_bench.py``
   * - G4
     - The flow's SDC declared ``clk_word`` as generated from the
       ``clk_gear`` port with aligned edges, so the gearbox crossing was timed
       without skew. Both clocks leave one t2q edge, ``clk_gear`` through
       sg13g2_buf_16 and ``clk_word`` through the next TSPC divider and
       sg13g2_buf_4, and ``clk_word`` lags by 97 ps at fast to 185 ps at slow
       (schematic). The crossing showed +0.500 ns of setup at slow.
     - moderate
     - ``clock_tree_tb`` measures each clock's insertion from that t2q edge in
       both trees. The SDC declares both clocks on the edge, each with source
       latency early from the fast figure and late from the slow one
       (``clk_gear`` 113 and 219 ps, ``clk_word`` 210 and 404 ps), and
       ``clk_word`` as a clock of its own (doc/notes/flow-clock-skew.md).
     - ``clock_tree_tb`` at typical, slow and fast (131, 185 and 97 ps);
       ``flow`` bench: 0 route violations, setup +0.2147 ns (slow) and hold
       +0.0315 ns (fast), the crossing +0.90 and +0.18 ns
   * - N1
     - A short across two turns of a placed spiral passed every check. The
       block's netlist takes each coil from the cut view, where only its ends
       are drawn, the device view's LVS reads the coil as a wire, and the
       continuity test draws the spiral cell alone. L1's Metal5 lead filled
       onto the next turn (``spiral_strap.patch``) gives DRC 0 and the same
       nets.
     - serious
     - ``layout/spiral_in_place.py`` flattens the drawn block and requires
       each placed spiral's Metal2 to Metal5 and vias to equal its segment
       list (a 0.5 µm ring may hold only its leads), its labels on their end
       squares, and its resistance on a mesh of the drawn shapes within 3 % of
       the Grover model's. In place each coil also couples 2.4 to 2.9 fF to
       its own rail and lead, which the model leaves out
       (doc/notes/spiral-in-place.md).
     - ``tests/test_spiral_in_place.py`` on the built and a freshly drawn
       block (extracted layout: 11.150 Ω against 11.310 Ω for all four
       spirals, 9.700 Ω with the strap); ``[[fault]]`` ``spiral_strap`` in
       ``signoff run signoff/mux_pdrv.toml``
   * - N2
     - The ``tool:`` rows of ``mux_pdrv:lvs`` said more than the logs. The
       spiral's row had the deck find no port labels, yet its log counts the
       Metal2 and Metal5 labels (10/25 and 67/25, where Magic writes them)
       and their pins. Its netlist holds no circuit for a cell without a
       device, so signoff finds no net under them.
     - minor
     - The labels stay as drawn, since they are already on the purpose that
       the deck reads. Both rows give only what the logs show and name the
       checks that stand in, now with N1 (doc/notes/spiral-lvs-labels.md).
     - ``signoff run signoff/mux_pdrv.toml``: OPEN with only the two
       ``tool:`` rows, DRC 0, ``final_swing_1010`` 785.2 mV at slow
       (extracted), both faults caught
   * - B1
     - The channel generator fitted the 14 dB board alone. Boards of the same
       material failed its passivity check (largest gain 1.001) at 12 dB and
       below and at 22 and 24 dB (1.0108 at 6 dB, 1.0016 at 24 dB), below
       10 MHz, where the fit grid had no point above DC. The lane bench ran a
       fixed 35 ns, so the 20 dB board left 99 settling UIs and the bench
       stopped on too few bits.
     - serious
     - The fit grid starts at 1 kHz, the phase delay taken out is that of
       200 GHz, and the fit starts from 10 real and 6 complex poles.
       ``python3 -m minpex.channel --loss-db`` or ``--length-mm`` writes any
       board from 6 to 24 dB with its far-end delay in the header, and refuses
       other boards and a fit that is not passive. The lane bench's run lasts
       the lane's pipeline and that delay, then 100 settling, 127 compared and
       9 margin UIs, 35 ns for the 14 dB board
       (doc/notes/channel-board-range.md).
     - ``tests/test_channel.py`` board cases, 6 to 24 dB in 2 dB steps:
       largest gain at most 1.00008, fit error at most 4.0e-3, ngspice pulse
       within 0.15% of the FFT; ``lane`` bench at typical (schematic), 14 dB
       board: 127 bits, no error, eye 183.1 mV (183.3 mV before); 20 dB board
       in a 35.9 ns run: 127 bits, no error, 108 settling UIs
   * - D1
     - The closed duty loop had stopped after 6 of its 12 decisions, since the
       whole 2.1 µs transient needed about 160 CPU minutes, and its deck still
       held the detector on the final muxes' clock (flip 15 with chop low).
     - moderate
     - The detector reads ``mainp`` and ``mainn``, loaded by ``ffe_drv`` at
       pre 0 and post 10 with both pads and 100 Ω. Each polarity runs as its
       own transient from code 0 (``--param polarity`` of ``blockrun``), the
       two side by side, then a 5 ns run at the midpoint.
     - ``make duty-loop`` at typical (schematic): flips 14 and 14, code 14,
       predriver 100.25 ps and clock 100.23 ps high, 0.0020 UI at the pads,
       42 CPU minutes a polarity (``doc/duty_loop.rst``)
   * - P1
     - CI took 51 to 57 minutes against the 30 it aims at, set by the fast
       lane at 3.8 CPU seconds a UI and 13 minutes of faults that reran 18
       duty samples and rebuilt the layout each time.
     - moderate
     - Earlier runs brought the lane within 2.5 CPU seconds a UI
       (doc/notes/lane-cpu.md). The chopper fault now names the model's
       training, which its slip fails at every corner, and each fault's
       build remakes the netlists alone, so the faults took 178 s. CI prints
       its own minutes and each lane's CPU a UI. The logic's modes then
       lengthened the flow to 27 minutes on one OpenROAD thread (CI 33.9
       minutes), so the flow now routes on four.
     - clean-clone ``.ci/run`` of 6baec7a with nothing else on the machine:
       23.8 minutes, lane 2.17, 1.81 and 2.45 CPU seconds a UI
   * - M1
     - The driver's current was fixed at 16 mA, so the lane had one swing.
       Swing code 3 (22.4 mA) leaves the output stack less than the model's
       0.4 V of Vce (cascode 0.28 V at fast, main pair 0.26 V at slow with
       post 14), and the low side's termination carries 18 mA, more than a
       12 µm rppd is rated for.
     - minor
     - Each unit has eight bias units on ``nb`` and two and four more on
       ``swing0`` and ``swing1`` through pass gates, so every unit scales
       alike and the taps' weights hold (post 14 moves by 0.2 to 0.4 dB
       from code 1 to code 3). The terminations are 16 µm wide. Code 1 is
       the reset value and the lane's swing, and the headroom at code 3 is
       recorded in doc/notes/ffe_drv-swing-headroom.md.
     - ``driver`` rows ``swing_smallest_code`` and ``swing_largest_code``
       and ``driver_stress`` at every corner, every code in the stress
   * - M2
     - 5 and 2.5 Gb/s had no model or transistor run, and the margin scan at
       those rates kept post 10, where the model's eye on the data bit is
       204 mV against 274 mV at post 0 (5 Gb/s, typical).
     - moderate
     - The model's eyes and the link's receiver work on the data bit at 2
       and 4 repeats, and the scan takes post 0 at the lower rates, where
       the duty code moves no data edge (doc/notes/lane_scan-rate-posts.md).
       The lane bench runs at a rate from ``LANE_RATE`` on 24 of the
       logic's words.
     - ``blocks`` rows ``model_half_rate_trained``,
       ``model_half_rate_eye_height`` and ``model_half_rate_eye_width`` at
       every corner (CI run of 76d3c35), ``make lane-modes`` (0 errors over
       127 data bits, 266.9 and 447.1 mV at 5 and 2.5 Gb/s), ``make modes``
   * - L1
     - The driver's wiring was five estimated loads of 10 to 20 fF. Drawn,
       its tail nets carry 244 to 319 fF and its lines 26 fF a side.
     - minor
     - The driver is drawn by ``layout/ffe_drv.tcl`` and the lane simulates
       its extraction. The estimated loads are out of the schematic, which
       LVS needs. Extracted, return loss is 13.4, 12.5 and 13.8 dB and the
       FFE-off de-emphasis 0.39, 0.34 and 0.20 dB (doc/notes/ffe_drv-layout.md).
     - ``signoff run signoff/ffe_drv.toml`` (drc, lvs, ``drive_return_loss``
       at every corner, fault ``ffe_termination_via_left_out``), the lane's
       rows on the extracted driver
   * - P2
     - With the driver extracted, CI took 62.3 minutes against the 30 it aims
       at. The fast lane ran at 6.22 CPU seconds a UI (2.45 before), and the
       driver bench at the slow corner did not finish in its 30 minutes at
       ngspice's default largest step of 1 ps.
     - moderate
     - The driver decks take steps of up to 5 ps, which changed the slow
       corner's swing by 1.4 mV and gave 2.4 times the speed
       (doc/notes/driver-bench-step.md). The fast lane's cost is not yet
       understood and stays open.
     - clean-clone ``.ci/run`` of 76d3c35: 62.3 minutes, 309 CPU minutes,
       lane 2.95, 2.57 and 6.22 CPU seconds a UI

Review of the drawn driver
--------------------------

The drawn driver was reviewed against a clean-clone CI run of af4cb8e on
another machine of the same kind, which took 129 minutes and timed out in the
fast lane and in the driver bench. Figures below are from the schematic lane
with ``mux_pdrv`` and ``ffe_drv`` extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every lane and driver bench simulated signoff's flat extraction of the
       driver: 762 MOS devices, one a finger, 102 npn13G2, one a kit emitter
       cell, and 1036 capacitors, against the schematic's 66 instances. The
       fast lane cost 6.22 CPU seconds a UI in the run of 76d3c35 and did not
       finish within its 90 minutes in the run of af4cb8e.
     - serious
     - ``layout/merge.py`` merges signoff's extraction (fingers and emitter
       cells on the same four nets and of the same size into one device with
       m, capacitors between the same two nets into one) and gives each
       npn13G2 the schematic's self-heating settings. signoff simulates it as
       the driver's own extraction. On a 12 ns lane deck the fast corner took
       as many time points and iterations on the flat netlist as on the merged
       one, but 4.8 times typical's LU factoring time, which the merged
       netlist doesn't (doc/notes/lane-cpu.md).
     - ``tests/test_merge.py``, ``make compare-extraction``
       (doc/notes/ffe_drv-merged-extraction.md), the lane's rows at three
       corners and the CPU and counts that ``.ci/run`` prints: in the
       clean-clone run of 1b004d9 the fast lane took 7083 time points against
       typical's 6256 and 2.33 CPU seconds a UI, and CI 25.3 minutes. A
       second run, of 259a617, took the same counts and 2.78 CPU seconds a UI
       at fast, against the 2.45 aimed at, so ``lane_cpu`` stands in
       ``signoff/pending``
   * - K2
     - The lane run ended at the typical lane's arrival plus 9 UI, so the slow
       corner's compared window started exactly 100 settling UIs after its
       first data, with no UI to spare.
     - serious
     - The run ends at the slow corner's measured start plus the board's
       delay, twice the board's memory to settle, the compared bits and
       20 UI of margin. The settling window is twice the memory that the
       channel's header gives (30 UI at 14 dB, doc/notes/lane-settling.md).
       The bench still fails when the sent sequence arrives too late.
     - ``lane_settle_spare`` (at least 10 UI, every corner: 28, 20 and 28
       at typical, slow and fast in the clean-clone run of 1b004d9),
       ``tests/test_lane_bench.py``, ``tests/test_channel.py``
