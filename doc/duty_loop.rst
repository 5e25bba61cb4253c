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

``make duty-loop`` runs this loop closed around the transistor clock path as one transient at
the typical corner. It is a recorded target and is not part of CI.

The lane's detector now reads the main tap's predriver output, which carries 1010 while the logic
calibrates (doc/notes/duty-detector-tap.md). The recorded run below was made with the detector on the
final muxes' clock, and the deck still holds it there; it has not been run with the new tap.

Testbench
---------

``benches/blocks/duty_loop_tb.sp`` is run by ``tools/blockrun.py`` with ``--corner typical
--tag loop`` and writes to ``build/blocks/duty_loop_tb_loop/typical``. It holds the 5 GHz clock
path as the lane has it and the detector on the final muxes' clock.

.. list-table::
   :header-rows: 1

   * - Part
     - In the deck
   * - clock source
     - the lane's 5 GHz clock, 45/55, first and third harmonics of a 0.6 Vpp square wave a side,
       starting low, 50 Ω a side
   * - bias
     - ``bias`` from a 100 µA reference, ``nb_clk`` to the clock path and detector
   * - 5 GHz path
     - ``ck_dcc``, and the two ``ck_buf`` (``xb5l``, ``xb5m``)
   * - final muxes' clock loads
     - three ``mux_pdrv`` with static data (a 1010 pattern), ``dcd_avg``, ``rst_sync`` and the
       first ``div2_cml``, 20 fF of wire a side
   * - retime clock loads
     - 90 fF a side on ``cklp`` and ``ckln`` (30 fF of wire and an estimate of 60 fF for the nine
       latch clock inputs) in place of the nine ``latch_cml_pk``
   * - detector
     - ``dcd_avg`` and ``cmp_sa``, 5 fF on ``dcc_dec``
   * - logic outputs
     - ``dc0`` to ``dc5``, ``dcc_chop`` and ``dcc_strobe`` from sources set by ``alter``, each
       through 1 kΩ into 20 fF

The divider chain past the first ``div2_cml``, the converter and the TSPC dividers are left
out, because only their first stages load ``ckmp`` and ``ckmn``. The first divider's outputs carry
10 fF a side for the two buffers that follow it, and the TSPC release flip-flops in ``rst_sync``
get no 1.25 GHz clock. The retime latches on ``cklp`` and ``ckln`` reach the final muxes' clock
only through the input of ``xb5l``, whose cascode keeps its output load from its input. The step
and tolerances are those of the other clock benches: trapezoidal integration, reltol 2e-3, a
largest step of 5 ps, one thread, and the operating point by a 60 ns ``optran`` transient.

The control section plays the logic. It starts the transient, pauses it with ``stop when time``
at each point where the logic acts, sets the code and chop sources, raises and lowers the strobe,
reads ``dcc_dec`` at the end of the strobe and resumes. The first code is applied at 2 ns, after
the reset release at 1 ns, and the averager starts from the operating point, which it leaves
within the first settling time. After the twelfth decision the midpoint is set, the transient
runs 10 ns further, and the high time of ckmp − ckmn is averaged over four periods of the last
nanosecond. Each decision is printed as ``duty_loop.decisionN`` and appended to
``duty_loop_decisions.txt`` in the run folder as it is taken, followed at the end by
``duty_loop.flip_chop0``, ``duty_loop.flip_chop1``, ``duty_loop.final_code`` and
``duty_loop.high_time_ps``.

Results
-------

All figures are from the schematic at the typical corner. The recorded run was stopped after
the sixth decision, at 1026 ns of the 2084 ns transient, because the whole run needs about
160 CPU minutes (below). The chop-high polarity, the midpoint and the final high time have
therefore not been simulated.

.. list-table::
   :header-rows: 1

   * - Decision
     - Read at, ns
     - ``dcc_chop``
     - Code
     - ``dcc_dec``
     - Flip code lies in
   * - 1
     - 162.0
     - 0
     - 0
     - 0
     - 1 to 32
   * - 2
     - 334.8
     - 0
     - 16
     - 1
     - 1 to 16
   * - 3
     - 507.6
     - 0
     - 8
     - 0
     - 9 to 16
   * - 4
     - 680.4
     - 0
     - 12
     - 0
     - 13 to 16
   * - 5
     - 853.2
     - 0
     - 14
     - 0
     - 15 to 16
   * - 6
     - 1026.0
     - 0
     - 15
     - 1
     - 15

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - ``flip_chop0``
     - 15
   * - ``flip_chop1``
     - not reached
   * - ``final_code``
     - not reached
   * - final muxes' clock high time at ``final_code``
     - not reached

``make clocks`` at the typical corner centres the final muxes' clock at code 14, with a high
time of 100.32 ps at code 14 and 99.58 ps at code 13 (0.74 ps a code). The chop-low polarity
flips one code higher, between 14 and 15. A single polarity still carries the detector's own
offset, which the midpoint is there to remove, and the schematic's nominal offsets are small
(0.1 ps of residual in the detector bench with its deliberate 2 mV offset, −0.004 mV for the
comparator). The two decks also differ in their loads on the 5 GHz clocks: ``make clocks`` ran
before ``dcd_avg`` was placed on ``ckmp`` and ``ckmn``, and it carries the nine retime latches and
the slower stages in full. A shift of a few tenths of a picosecond between the decks is enough
to move a flip by one code, and which of these causes applies has not been traced, because the
run ended before the high time was measured. One code from the ``make clocks`` centre is within
the loop's quantisation and is not a disagreement in itself.

Run
---

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - deck
     - ``benches/blocks/duty_loop_tb.sp``
   * - corner
     - typical (tt, typical passives, VDD 1.2 V, VCC 2.5 V, 27 °C)
   * - figures from
     - schematic (netlists of ``cells/``, no layout)
   * - date
     - 2026-12-21
   * - CPU time
     - 79.6 CPU minutes on one core, stopped after decision 6 at 1026 ns
   * - rate
     - 4.65 CPU s a nanosecond of transient, about 160 CPU minutes for the whole 2084 ns
   * - ngspice messages
     - none besides the pauses of the control section up to the stop

The rate is set by the time step. The 5 ps largest step of the clock benches gives about 250
time points a nanosecond through the whole run, and each costs about 19 ms in this deck, four
fifths of it in loading the device models.
The shortened-settle check that preceded the run (24 words of 0.05 ns) took 112 CPU s and went
through all twelve decisions, the midpoint, the final stretch and the high-time measurement.
