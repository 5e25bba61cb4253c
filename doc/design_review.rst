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
       ``make clocks`` (release at two phases of CK5); logic idle and wake case
       (not built yet)
   * - R2
     - Chopped one-bit decisions averaged across polarities leave the comparator
       offset as a dead band.
     - serious
     - Flip code of each polarity, midpoint set; chopper ahead of the averager;
       comparator inputs of 10 µm² or more.
     - duty row with 6 mismatch samples; logic case at ±3σ offset (both not
       built yet)
   * - R3
     - A noiseless centre-sampling scan clips at the sweep ends.
     - serious
     - Errors counted 0.20 UI early and late; centre set only when both region
       edges are inside the sweep, else the detector's code is kept and
       ``scan_clipped`` set.
     - logic cases of a 45/55 scan and of a clipped region (not built yet)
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
     - CPU time of each bench in the README (duty bench not built yet)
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
     - flow setup and hold slack rows (not built yet); the lane bench's source
       flip-flops launch on the same edge
   * - R8
     - The detector's level-shift divider sat outside the chopper.
     - moderate
     - The chopper swaps the clock ahead of the averager.
     - duty row mismatch samples (not built yet)
   * - R9
     - The model had no duty path for the logic to close the loop around.
     - moderate
     - High-time error against code and detector gain and offset come from block
       simulations.
     - ``model_agreement`` row and the logic's duty cases (not built yet)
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
     - logic case writing pre 7 and post 15 (not built yet); the driver bench's
       largest de-emphasis uses post 14
   * - R13
     - The duty recheck wrapped at the code range ends.
     - minor
     - Saturate, and raise ``cal_fail`` at an end.
     - logic case with a stored code at +30 (not built yet)
   * - R14
     - The comparator sampled the averager's ripple at a fixed phase.
     - minor
     - Two-pole averager.
     - detector bench ripple (not built yet)
   * - R15
     - The detector divider ratio assumed a clock near VCC.
     - minor
     - Clock taken from the VCC-referenced buffer, average divided to about
       0.7 V.
     - detector bench gain in mV/ps (not built yet)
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
     - not built yet: the logic and the receiver's phase input come later; the
       bench receiver samples at the centre until then
   * - S2
     - In idle the output pair's emitters float near 2 V, which an sg13_lv tail
       switch can't take, and stress was checked only during PRBS.
     - serious
     - Driver tail switches are sg13_hv, and the latches, muxes and predriver
       clamp their tails when ``nb`` is at 0 V.
     - idle cases of the ``ffe_drv``, ``mux_pdrv``, ``latch_cml`` and
       ``latch_cml_pk`` block benches at ``nb`` = 0 V, run at typical, slow
       and fast; a lane-level idle and ``pd`` transition check is not built
       yet (pending)
   * - S3
     - A ±3-step wake recheck can miss a flip code that moved during idle.
     - moderate
     - Each polarity is rechecked by a binary search over the whole range,
       12 decisions or 1.8 µs.
     - not built yet: logic wake case with shifted flip codes
