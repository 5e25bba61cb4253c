Duty loop transient
===================

The lane logic (``lane_duty``) sets the duty code of the first clock buffer from the duty
detector's one-bit decisions. For each chop polarity it finds the flip code, the lowest code
whose decision taken back through the chopper (``dcc_dec`` XOR ``dcc_chop``) is high. The search
starts at code 0 between −32 and +32 and halves the interval six times, so a polarity that is
high at every code ends at −31 and one that is never high ends at +32. After every code or
polarity change the averager settles for 24 words of the 156.25 MHz clock (153.6 ns), the strobe
is high for one word, the decision is registered as the strobe ends, and the next code follows
two words later, so each decision takes 27 words (172.8 ns). The code that the loop sets is
floor((flip_chop0 + flip_chop1) / 2), held at +31 when neither polarity flips, with
``dcc_chop`` low. Because the chopper sits ahead of the averager, the offsets of the averager, its divider and the comparator
reverse with the polarity and cancel in the midpoint to within half a code.

``make duty-loop`` runs this loop closed around the transistor clock path at the typical corner,
with the detector on the main tap's predriver output (``mainp``, ``mainn``) as in the lane. The two
chop polarities run side by side as two transients, and a short third run at their midpoint
measures the result. It is a recorded target and is not part of CI.

Testbench
---------

``benches/blocks/duty_loop_tb.sp`` searches one chop polarity. It is run by ``tools/blockrun.py``
with ``--corner typical --param polarity=0`` (or ``1``) and ``--tag chop0`` (or ``chop1``), and
writes to ``build/blocks/duty_loop_tb_chop0/typical`` and ``build/blocks/duty_loop_tb_chop1/typical``.
Without a polarity the deck stops at parsing. ``benches/blocks/duty_loop_midpoint.sp`` holds the
same circuit with the code given by ``--param code=N`` and the chopper at rest, and writes to
``build/blocks/duty_loop_midpoint/typical``. Its name has no ``_tb`` so that ``make blocks`` leaves
it out.

.. list-table::
   :header-rows: 1

   * - Part
     - In the deck
   * - clock source
     - the lane's 5 GHz clock, 45/55, first and third harmonics of a 0.6 Vpp square wave a side,
       starting low, 50 Ω a side
   * - bias
     - ``bias`` from a 100 µA reference, ``nb_clk`` to the clock path and detector, ``nb_drv`` to
       the driver
   * - 5 GHz path
     - ``ck_dcc``, and the two ``ck_buf`` (``xb5l``, ``xb5m``)
   * - final muxes
     - three ``mux_pdrv`` on ``ckmp`` and ``ckmn`` with static data (a 1010 pattern), from their own
       50 µA mirror
   * - driver
     - ``ffe_drv`` on ``prep``/``pren``, ``mainp``/``mainn`` and ``postp``/``postn`` at pre 0 and
       post 10 (the registers' reset values), ``pad_esd`` on ``txp`` and ``txn``, and 100 Ω across
       them
   * - other loads of the final muxes' clock
     - ``rst_sync`` and the first ``div2_cml``, 20 fF of wire a side
   * - retime clock loads
     - 90 fF a side on ``cklp`` and ``ckln`` (30 fF of wire and an estimate of 60 fF for the nine
       latch clock inputs) in place of the nine ``latch_cml_pk``
   * - detector
     - ``dcd_avg`` on ``mainp`` and ``mainn``, and ``cmp_sa``, 5 fF on ``dcc_dec``
   * - logic outputs
     - ``dc0`` to ``dc5``, ``dcc_chop`` and ``dcc_strobe`` from sources set by ``alter``, each
       through 1 kΩ into 20 fF

The driver is held at pre 0 and post 10 because the logic calibrates the duty code at reset and
the model's training keeps those taps at every corner. The divider chain past the first
``div2_cml``, the converter and the TSPC dividers are left out, because only their first stages
load ``ckmp`` and ``ckmn``. The first divider's outputs carry 10 fF a side for the two buffers that
follow it, and the TSPC release flip-flops in ``rst_sync`` get no 1.25 GHz clock. The retime
latches on ``cklp`` and ``ckln`` reach the final muxes' clock only through the input of ``xb5l``,
whose cascode keeps its output load from its input. The step and tolerances are those of the other
clock benches: trapezoidal integration, reltol 2e-3, a largest step of 5 ps, one thread, and the
operating point by a 60 ns ``optran`` transient.

The control section of ``duty_loop_tb.sp`` plays the logic for one polarity. It sets the chop
source for the whole run, starts the transient, pauses it with ``stop when time`` at each point
where the logic acts, sets the code sources, raises and lowers the strobe, reads ``dcc_dec`` at the
end of the strobe and resumes. The first code (0) is applied at 2 ns, after the reset release at
1 ns, and the averager starts from the operating point, which it leaves within the first settling
time. Because the logic starts each polarity's search at code 0 and settles 24 words before the
first strobe, nothing of one polarity's search carries into the other's, so the two can run as
separate transients of 1026 ns each. Each decision is printed as ``duty_loop.decisionN`` and
appended to ``duty_loop_decisions.txt`` in the run folder as it is taken, and the run ends with
``duty_loop.flip_chop0`` or ``duty_loop.flip_chop1``.

The target then sets floor((flip_chop0 + flip_chop1) / 2), held at +31 at a sum of 64 as
``lane_duty`` does, and runs ``duty_loop_midpoint.sp`` at that code for 5 ns from the operating
point. Over four periods from 4 ns it prints the high times of mainp − mainn
(``duty_loop.pre_high_time_ps``) and ckmp − ckmn (``duty_loop.clock_high_time_ps``), and the duty
error at the pads, half the difference between alternate UIs of txp − txn
(``duty_loop.pad_duty_error_ps`` and ``duty_loop.pad_duty_error_ui``). The clock path has settled
by then, since the same run at code 13 for 3 ns and for 9 ns gave high times within 0.02 ps of the
5 ns run.

Results
-------

All figures are from the schematic at the typical corner, with the detector on the main tap's
predriver output. Both polarities ran to their sixth decision (runs ``duty_loop_tb`` tags
``chop0`` and ``chop1``).

.. list-table::
   :header-rows: 1

   * - Decision
     - Read at, ns
     - Code
     - ``dcc_dec``, chop 0
     - ``dcc_dec``, chop 1
     - Flip code lies in
   * - 1
     - 162.0
     - 0
     - 0
     - 1
     - 1 to 32
   * - 2
     - 334.8
     - 16
     - 1
     - 0
     - 1 to 16
   * - 3
     - 507.6
     - 8
     - 0
     - 1
     - 9 to 16
   * - 4
     - 680.4
     - 12
     - 0
     - 1
     - 13 to 16
   * - 5
     - 853.2
     - 14
     - 1
     - 0
     - 13 to 14
   * - 6
     - 1026.0
     - 13
     - 0
     - 1
     - 14

The two polarities took the same codes, with every decision of chop 1 the inverse of chop 0's, so
the detector's offset behind the chopper is under one code. The duty bench's figures below
are its nominal run at typical on the same schematic netlists without mismatch.

.. list-table::
   :header-rows: 1

   * - Result
     - Closed loop
     - Run
     - Duty bench
   * - ``flip_chop0``
     - 14
     - ``duty_loop_tb``, chop0
     - 14
   * - ``flip_chop1``
     - 14
     - ``duty_loop_tb``, chop1
     - 14
   * - midpoint code
     - 14
     - ``make duty-loop``
     - 14
   * - predriver high time (mainp − mainn), ps
     - 100.25
     - ``duty_loop_midpoint``, code 14
     - 100.28
   * - final muxes' clock high time (ckmp − ckmn), ps
     - 100.23
     - ``duty_loop_midpoint``, code 14
     - 100.31
   * - duty error at the pads, UI
     - 0.0020 (0.20 ps)
     - ``duty_loop_midpoint``, code 14
     - 0.0031

In the midpoint deck the predriver's high time is 99.36 ps at code 13 and 101.14 ps at code 15,
0.89 ps a code as in the duty bench (0.888 ps). The duty bench takes its pad figure from the
crossing split over twelve periods with data passing the retime chains, and the midpoint deck from
the high time of txp − txn over four periods with static mux inputs. Both are far inside the duty
row's 0.04 UI. The earlier run with the detector on the final muxes' clock had flipped at 15 with
chop low.

The duty bench's figures come from ``benches/duty.py`` run by hand on the header and schematic
netlists that ``signoff sim signoff/lane.toml duty --corner typical --samples 0 --schematic``
writes, with the spiral's lumped model (``models/spiral.spice``, as in the loop's decks) in place
of its coil device. That ``signoff sim`` run itself stops at the spiral, whose ``inductor``
element only ``make layout`` writes, and without ``--schematic`` it takes the extracted
``mux_pdrv``.

Run
---

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - decks
     - ``benches/blocks/duty_loop_tb.sp`` (each polarity) and
       ``benches/blocks/duty_loop_midpoint.sp``
   * - corner
     - typical (tt, typical passives, VDD 1.2 V, VCC 2.5 V, 27 °C)
   * - figures from
     - schematic (netlists of ``cells/``, no layout)
   * - date
     - 2026-12-22
   * - CPU time
     - 42.1 CPU minutes (chop 0) and 42.4 CPU minutes (chop 1), one core each side by side, and
       16 CPU s for the midpoint
   * - rate
     - 2.46 CPU s a nanosecond of transient, 236 time points a nanosecond
   * - ngspice messages
     - none besides the pauses of the control section
