Minpex transmitter lane datasheet
=================================

Minpex is a 10 Gb/s NRZ transmitter lane on IHP SG13G2. It serialises 32 bits
at 312.5 MHz through a CMOS TSPC tree to eight streams at 1.25 Gb/s, crosses into
npn13G2 current-mode logic, and finishes in CML at half rate from a 5 GHz clock.
Three final 2:1 muxes, one UI apart, drive a three-tap FFE whose 32 unit currents
of 0.5 mA are steered between the pre, main and post pairs, with rppd 50 Ω
back-terminations to VCC. The 5 GHz retiming latches, the final muxes and the
predrivers carry a stacked spiral in series with each load resistor.

Every figure below is from the schematic lane (no block is drawn yet), run by
``signoff`` through the bench named in the table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
   * - Process (MOS, HBT, resistors, capacitors)
     - tt, typ
     - ss, wcs
     - ff, bcs
   * - VCC (CML)
     - 2.5 V
     - 2.375 V
     - 2.625 V
   * - VDD (CMOS)
     - 1.2 V
     - 1.14 V
     - 1.26 V
   * - Temperature
     - 27 °C
     - 100 °C
     - 0 °C
   * - Bench clock
     - 5 GHz, 45/55, 20 ps edges, 50 Ω a side
     -
     -
   * - Reference current
     - 100 µA from the bench
     -
     -

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``ckinp``, ``ckinn``
     - in
     - CML
     - 5 GHz clock, terminated by 100 Ω differential in ``ck_dcc``
   * - ``rst_n``
     - in
     - VDD
     - asynchronous reset, holds every divider; released on the 5 GHz clock
   * - ``iref``
     - in
     - VDD
     - 100 µA reference current
   * - ``pd``
     - in
     - VDD
     - idle: turns off the data path and driver, keeps the clock path
   * - ``ser0`` … ``ser31``
     - in
     - VDD
     - parallel data, captured on the rising ``clk_gear``; ``ser0`` is the first bit on the line
   * - ``pre0`` … ``pre6``
     - in
     - VDD
     - thermometer code of the units assigned to the pre tap
   * - ``post0`` … ``post14``
     - in
     - VDD
     - thermometer code of the units assigned to the post tap
   * - ``dc0`` … ``dc5``
     - in
     - VDD
     - two's-complement duty code of the first clock buffer
   * - ``dcc_chop``
     - in
     - VDD
     - duty detector polarity: high swaps the clock ahead of the averager
   * - ``dcc_strobe``
     - in
     - VDD
     - comparator strobe, 156.25 MHz or slower; the decision is taken while it is high
   * - ``dcc_dec``
     - out
     - VDD
     - comparator decision, high when the averaged clock is high for more than half
       a period (``dcc_chop`` low), held between strobes
   * - ``clk_gear``, ``clk_word``
     - out
     - VDD
     - 312.5 and 156.25 MHz from the lane's dividers
   * - ``txp``, ``txn``
     - out
     - VCC
     - line outputs, rppd 50 Ω to VCC, pad and ESD
   * - ``vcc_clk``, ``vcc_ser``, ``vcc_rt``, ``vcc_mux``, ``vcc_drv``
     - supply
     - VCC
     - clock path and bias, CML serialiser, 5 GHz retiming latches, final muxes
       and predrivers, driver and pads
   * - ``vdd_clk``, ``vdd_ser``
     - supply
     - VDD
     - clock path and bias, CMOS serialiser

Results
-------

The lane and driver figures, with the run that made each, are in the table of
``README.md``. The lane's current by block group over its compared window is
below, from the same runs of the lane bench on the schematic, with the driver's
supply current in the driver bench beside it.

.. list-table::
   :header-rows: 1

   * - Supply group
     - Typical
     - Slow
     - Fast
   * - VCC, clock path, duty detector and bias
     - 19.8 mA
     - 19.0 mA
     - 20.9 mA
   * - VCC, CML serialiser and level converters
     - 18.0 mA
     - 17.4 mA
     - 19.2 mA
   * - VCC, 5 GHz retiming latches
     - 11.1 mA
     - 10.7 mA
     - 11.8 mA
   * - VCC, final muxes and predrivers
     - 17.1 mA
     - 16.0 mA
     - 18.7 mA
   * - VCC, driver and pads
     - 16.1 mA
     - 14.8 mA
     - 17.4 mA
   * - VDD, clock path and comparator
     - 1.2 mA
     - 0.9 mA
     - 1.4 mA
   * - VDD, CMOS serialiser
     - 0.7 mA
     - 0.6 mA
     - 0.8 mA
   * - Driver and pads, driver bench
     - 16.2 mA
     - 14.9 mA
     - 17.5 mA
   * - Energy, both supplies
     - 20.8 pJ/bit
     - 18.7 pJ/bit
     - 23.4 pJ/bit

Each group has its own bias diode, so the driver carries the same current in the
lane as in the driver bench, within 0.5%. The driver's current follows the corner
because its tail nodes follow the ``vg`` divider from VCC.

Register values
---------------

Until the logic trains the lane, the lane bench drives fixed codes.

.. list-table::
   :header-rows: 1

   * - Register
     - Value
     - Effect
   * - pre
     - 0 units
     - no pre-cursor tap
   * - post
     - 10 units
     - 8.5 dB of de-emphasis, −20 log10(12/32)
   * - duty
     - 14 typical, 13 slow, 14 fast
     - centres the final muxes' clock, from the sweep of ``make clocks``

Duty-cycle detector
-------------------

The detector reads the final muxes' clock (``ckmp``, ``ckmn``) through a CML
chopper, averages it in a two-pole RC network, and divides the average to about
0.7 V for the StrongARM comparator. The poles lie near 7.6 and 13 ns with the
30 fF load of the detector's bench, and move to about 8.5 and 17 ns by hand
calculation with the comparator's input capacitance of about 150 fF. The chopper
sits ahead of the averager, so the offsets of the RC network, the divider and the
comparator all reverse with ``dcc_chop``, and the logic sets the duty code midway
between the flip codes of the two polarities. The figures below come from the
schematic block benches ``dcd_avg_tb`` and ``cmp_sa_tb``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
   * - Detector gain at the comparator input
     - 0.96 mV/ps
     - 1.02 mV/ps
     - 0.92 mV/ps
   * - Ripple at the comparator input
     - 0.015 mVpp
     - 0.014 mVpp
     - 0.016 mVpp
   * - Comparator input common mode
     - 0.70 V
     - 0.65 V
     - 0.73 V
   * - Comparator offset, σ of 6 fixed-seed samples
     - 1.94 mV
     - 2.03 mV
     - 1.94 mV
   * - Comparator decision time at ±1 mV
     - 1.30 ns
     - 1.77 ns
     - 1.01 ns
   * - VCC current of the detector
     - 0.40 mA
     - 0.37 mA
     - 0.42 mA

The comparator's input pair pulls 60 to 70 fC from each averager output when it
evaluates, which dips the common mode by about 0.3 V until precharge. Two 27 fF
capacitors, each from an input to the opposite side's drain, cancel the
differential part of that kick, and at most 0.26 mV of it is left at the next
strobe.

Stacked spiral
--------------

The spiral is 15.5 µm square with 2.25 turns a layer on Metal2 to Metal5 in
series, lines 2.56 µm wide and 0.24 µm apart. A Grover segment calculation
(``python3 -m minpex.spiral``) gives 0.50 nH and 11.1 Ω at 27 °C. Its
capacitance (9.1 fF at the Metal2 end, 3.3 fF at the Metal5 end) is an estimate
until the cell is drawn and extracted. The self-resonance is above 70 GHz.

Channel
-------

The channel is a coupled differential trace of 30 cm (odd-mode impedance 50 Ω,
dielectric constant 4.2, loss tangent 0.022, skin resistance growing as √f). It
loses 14.0 dB at 5 GHz between 100 Ω terminations, and 14.2 dB with the 200 fF
pads at both ends. ngspice simulates it as a vector fit of each mode with the
delay taken out and a lossless line behind it (``python3 -m minpex.channel``).

.. image:: channel_loss.png
