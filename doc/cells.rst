Leaf cells
==========

Every leaf cell is an xschem schematic in ``cells/``, netlisted by ``make`` into
``build/xschem/CELL.spice`` as ``.subckt CELL`` with the ports in the order of the
tables below. The serialiser, clock tree and lane above them are hand-written
SPICE in ``spice/``.

Levels and bias
---------------

The CML cells run from VCC (2.5 V) and the CMOS cells from VDD (1.2 V), both
within 5%, from 0 to 100 °C. Two CML levels are used.

.. list-table::
   :header-rows: 1

   * - Level
     - High
     - Swing (single-ended)
     - Used for
   * - data
     - VCC
     - 0.3 V
     - latch and mux data, reset into the CML dividers
   * - clock
     - VCC − Vbe
     - 0.3 V
     - every clock input and clock output of a CML cell

A CML tail is a row of unit sinks, ``sg13_lv_nmos`` with w = 4 µm, l = 0.5 µm,
whose gates are on the bias net ``nb``. One unit carries 50 µA with at least
0.3 V across it, so a tail of 0.4 mA is m = 8. The bias cell sends a current from
the 100 µA reference that the bench supplies to one diode and capacitor for each
block group: ``nb_clk`` for the clock path, which stays on in idle, and ``nb_drv``,
``nb_mux``, ``nb_rt`` and ``nb_ser`` for the driver, final muxes, 5 GHz latches and
serialiser, which ``pd`` pulls to ground.

No sg13_lv device may see more than 1.5 V across any pair of its terminals, in
operation or in idle (``pd`` high, data-path tails off). This holds at the typical,
slow and fast corners. With fast transistors, VCC at 2.625 V and 100 °C, the duty
detector's tail sink (XM1 of ``dcd_avg``) exceeds 1.5 V from drain to source while
``pd`` is high. No npn13G2 may see Vce above 1.4 V or a reverse Vbe above 1.0 V. A
device of the VCC domain that would see more is sg13_hv, or is given a series
resistor that takes up the rest. An emitter follower's sink at the clock level is
one such case, since its drain sits near VCC − Vbe.

Schematics carry junction areas (the kit computes them where ``as`` is left at 0)
and estimated wire loads of 0.1 fF/µm on Metal2 and above, drawn as capacitors
named ``Cw*`` with their assumed length beside them.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Function
   * - ``bias``
     - iref pd nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd vss
     - 100 µA into ``iref``; a mirror sends a current to one diode and capacitor
       for each group (clock path, driver, final muxes, 5 GHz latches, serialiser),
       and unit sinks on each output carry about 50 µA; ``pd`` high turns every
       output but ``nb_clk`` off
   * - ``latch_cml``
     - dp dn ckp ckn qp qn nb vcc vss
     - transparent while ckp > ckn; 0.4 mA; 1.25 and 2.5 GHz stages
   * - ``latch_cml_pk``
     - dp dn ckp ckn qp qn nb vcc vss
     - as ``latch_cml`` at 5 GHz, 1.2 mA, a ``spiral`` in series with each load
   * - ``mux2_cml``
     - ap an bp bn ckp ckn qp qn nb vcc vss
     - q = a while ckp > ckn, else b; 0.4 mA
   * - ``mux_pdrv``
     - ap an bp bn ckp ckn outp outn nb vcc vss
     - 5 GHz 2:1 mux (q = a while ckp > ckn), emitter followers and predriver,
       spirals in the mux and predriver loads; output high level between
       VCC − 0.85 V and VCC − 0.69 V over the seven corners, 0.75 V below VCC at
       typical
   * - ``ffe_drv``
     - prep pren mainp mainn postp postn txp txn pre0 … pre6 post0 … post14 nb vcc vdd vss
     - three current-steering pairs, 32 units of 0.5 mA; unit k < 7 goes to pre
       when ``pre<k>`` is high, units 7 to 21 go to post when ``post<k−7>`` is high,
       every other unit to main; pre and post outputs crossed; a common-base
       cascode a side between the pairs and the line, its base 0.25 V below VCC;
       pre and post inputs padded to the main pair's load; rppd 50 Ω
       terminations to VCC, 12 µm wide
   * - ``ffe_unit``
     - code main tap nb vg vss
     - one steered unit of ``ffe_drv``, 0.5 mA from ``nb``; to ``main`` while
       ``code`` is low, to ``tap`` while it is high; hv inverters on the ``vg``
       rail drive the two switch gates
   * - ``pad_esd``
     - pad vcc vss
     - pad metal and the kit's ESD diodes, 200 fF in all
   * - ``ck_dcc``
     - ckinp ckinn ckp ckn dc0 dc1 dc2 dc3 dc4 dc5 nb vcc vdd vss
     - first clock buffer with 100 Ω differential termination; signed duty
       offset from the two's-complement code dc5…dc0, about 0.7 ps of high time a
       step near code 0, with larger steps toward the ends of the range, which
       reach 45 to 54 ps below and 36 to 46 ps above code 0; input centre tap
       biased on chip through 5 kΩ at about VCC − 1.0 V; clock-level output
   * - ``ck_buf``
     - inp inn outp outn nb vcc vss
     - 5 GHz clock buffer, clock level in and out; 1.3 mA tail, 0.7 mA followers
   * - ``ck_buf_lo``
     - inp inn outp outn nb vcc vss
     - 2.5 and 1.25 GHz clock buffer, clock level in and out; 0.35 mA tail,
       0.25 mA followers
   * - ``div2_cml``
     - ckp ckn rstp rstn qp qn nb vcc vss
     - divide by two; held while rstp > rstn (data level); first toggle on the
       first rising ckp after release; clock-level output
   * - ``ck_cml2cmos``
     - inp inn out nb vcc vdd vss
     - 1.25 GHz clock level to 1.2 V CMOS
   * - ``div2_tspc``
     - ck rstn q qb vdd vss
     - TSPC divide by two, q held low while rstn is low, first rise of q on the
       first rising ck after release
   * - ``mux2_tspc``
     - d0 d1 ck q vdd vss
     - d0 and d1 taken on the rising ck; q is d0 during the following low phase
       and d1 during the high phase after it
   * - ``lvl_cmos2cml``
     - in outp outn nb vcc vdd vss
     - CMOS input to data level, lv NMOS pair (one gate on the input, one on an
       inverted copy) with npn cascodes and rppd loads
   * - ``rst_sync``
     - rst_n ckp ckn ck1g25 rstp rstn rtspc_n nb vcc vdd vss
     - ``rst_n`` level-shifted and retimed by two CML latches on the 5 GHz clock
       into the CML dividers' reset; ``rtspc_n`` released two rising edges of the
       CMOS 1.25 GHz clock later
   * - ``dcd_avg``
     - ckp ckn chop avp avn nb vcc vdd vss
     - duty detector front end: npn pair on the main tap's predriver output, which
       carries 1010 while the logic calibrates, under a four-transistor chopper
       (``chop`` high swaps its input), 1 kΩ loads, then
       on each side 29 kΩ, 400 fF, 110 kΩ and 225 fF with 59.4 kΩ to vss, so the
       average reaches the comparator at 0.298 of the chopper's output, near 0.7 V
   * - ``cmp_sa``
     - inp inn strobe dec vdd vss
     - StrongARM comparator, input pair 40/0.5 µm a side, decided while
       ``strobe`` is high and held in a NOR latch; ``dec`` high when inp is above inn
   * - ``spiral``
     - a b
     - stacked spiral inductor, a generated two-terminal model
