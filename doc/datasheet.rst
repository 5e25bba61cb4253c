Minpex transmitter lane datasheet
=================================

Minpex is a 10 Gb/s NRZ transmitter lane on IHP SG13G2. It serialises 32 bits
at 312.5 MHz through a CMOS TSPC tree to eight streams at 1.25 Gb/s, crosses into
npn13G2 current-mode logic, and finishes in CML at half rate from a 5 GHz clock.
Three final 2:1 muxes, one UI apart, drive a three-tap FFE whose 32 unit currents
of 0.5 mA are steered between the pre, main and post pairs, with rppd 50 Ω
back-terminations to VCC. The 5 GHz retiming latches, the final muxes and the
predrivers carry a stacked spiral in series with each load resistor.

Every figure below is from the schematic lane with the last CML mux and
predriver (``mux_pdrv``) and the FFE driver (``ffe_drv``) simulated from their
merged Magic extractions, run by ``signoff`` through the bench named in the
table.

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
     - 5 GHz clock, terminated by 100 Ω differential in ``ck_dcc``. A DC-coupled
       source must hold its common mode between 1.1 and 1.5 V. AC coupling is
       allowed, and the centre tap then sits at the on-chip bias of about
       VCC − 1.0 V (1.49 V typical, 1.33 to 1.61 V over the corners), fed through 5 kΩ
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
   * - ``swing0``, ``swing1``
     - in
     - VDD
     - driver swing code, bit 0 first (1 is the reset value, 16 mA)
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
below, from the same runs of the lane bench (schematic lane with the final muxes,
the predrivers and the driver extracted, the clean-clone CI run of 1b004d9), with
the driver's supply current in the driver bench beside it.

.. list-table::
   :header-rows: 1

   * - Supply group
     - Typical
     - Slow
     - Fast
   * - VCC, clock path, duty detector and bias
     - 19.8 mA
     - 19.0 mA
     - 21.0 mA
   * - VCC, CML serialiser and level converters
     - 18.1 mA
     - 17.4 mA
     - 19.3 mA
   * - VCC, 5 GHz retiming latches
     - 11.1 mA
     - 10.7 mA
     - 11.8 mA
   * - VCC, final muxes and predrivers
     - 16.8 mA
     - 15.7 mA
     - 18.3 mA
   * - VCC, driver and pads
     - 16.1 mA
     - 14.8 mA
     - 17.4 mA
   * - VDD, clock path and comparator
     - 1.2 mA
     - 0.9 mA
     - 1.4 mA
   * - VDD, CMOS serialiser
     - 0.6 mA
     - 0.6 mA
     - 0.7 mA
   * - Driver and pads, driver bench
     - 16.2 mA
     - 14.9 mA
     - 17.5 mA
   * - Energy, both supplies
     - 20.7 pJ/bit
     - 18.6 pJ/bit
     - 23.3 pJ/bit

Each group has its own bias diode, so the driver carries the same current in the
lane as in the driver bench, within 0.7%. The driver's current follows the corner
because its tail nodes follow the ``vg`` divider from VCC.

Output stage
~~~~~~~~~~~~

Each side of the line is fed through a common-base cascode (2 x 8 emitters) whose
base sits about 0.25 V below VCC on an rppd divider, held to VCC by 0.6 pF. The
pairs' Vce is then the predriver's shift less that drop, about 0.75 V less 0.25 V,
whatever Vbe does, and the predriver's off device keeps two Vbe less the shift.
The predriver's shift comes from its 2.4 mA and R6's 0.97 mA in R3 (222 Ω), and R6
leaves a floor of about 0.2 V while the bias comes back after idle. The pre and
post inputs carry unbiased dummy emitters and 55 fF of cap_cmim, so that their
predrivers see about the main pair's load. The figures below are from the driver
bench of the clean-clone CI run of 1b004d9 (predrivers and driver extracted), over
every swing code and the post 14 case at code 3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Main pair Vce, lowest and highest
     - 0.38 to 0.74 V
     - 0.26 to 0.71 V
     - 0.42 to 0.74 V
   * - Largest stress, idle and both ``pd`` edges included
     - 0.873
     - 0.821
     - 0.899
   * - Driver current in idle
     - 0.13 mA
     - 0.26 mA
     - 0.14 mA
   * - Return loss, 10 MHz to 5 GHz
     - 13.4 dB
     - 12.5 dB
     - 13.8 dB

The main pair's lowest Vce, 0.26 V at the slow corner, is reached at swing code 3
with 14 post units, at each crossing, where its common emitter dips while the
cascode's emitter sits low. At code 1 it is 0.33 V there.

Swing codes
~~~~~~~~~~~

Each of the driver's 32 units draws its current from bias units of 50 µA, and
the swing code sets how many (see the SWING register). The table is from the
driver bench of the clean-clone CI run of 1b004d9, with the driver and the
predrivers extracted, at FFE off. The driver's energy is its own supply current
at 2.5 V over a 100 ps bit.

.. list-table::
   :header-rows: 1

   * - Code
     - Bias units a unit
     - Driver current, typical
     - Swing, typical (mVppd)
     - Slow
     - Fast
     - Driver energy, typical (pJ/bit)
   * - 0
     - 8
     - 13.1 mA
     - 711
     - 666
     - 736
     - 3.29
   * - 1
     - 10
     - 16.2 mA
     - 860
     - 801
     - 895
     - 4.05
   * - 2
     - 12
     - 19.2 mA
     - 1003
     - 930
     - 1049
     - 4.79
   * - 3
     - 14
     - 22.1 mA
     - 1140
     - 1058
     - 1193
     - 5.51

The smallest code still meets the 600 mVppd of the swing row at every corner,
and the largest passes 1000 mVppd at every corner. At code 3 the output stack
has less than 0.4 V of Vce at the corners' edges, which
doc/notes/ffe_drv-swing-headroom.md records. The lane runs at code 1.

Modes of the lane
~~~~~~~~~~~~~~~~~

The table gives each rate and swing code at the typical corner. The codes (pre,
post, duty) are those that the logic found by its margin scan around the model
built from the blocks at that swing code, and the model's eye is on the data
bit (widths in data UI), from ``make modes`` at commit 76d3c35. The transistor
eye is the lane bench's at swing code 1: at 10 Gb/s from the clean-clone CI run
of 76d3c35, at 5 and 2.5 Gb/s from ``make lane-modes`` on the same design
(0 errors over 127 data bits each, PRBS7). Energy is per data bit, both
supplies: the transistor lane's at swing code 1 at that rate, and at the other
codes that figure plus the driver bench's change of driver current at 2.5 V.
The lower rates draw the same power for fewer bits, so they miss the 25 pJ/bit
of the energy row, which is set for 10 Gb/s.

.. list-table::
   :header-rows: 1

   * - Rate
     - Swing code
     - Codes (pre, post, duty)
     - Model eye, height and width
     - Model eye height at 1e-12
     - Transistor eye, height and width
     - Energy (pJ per data bit)
   * - 10 Gb/s
     - 0
     - 0, 10, 14
     - 153.9 mV, 0.86
     - 140.7 mV
     - not run
     - 20.0
   * - 10 Gb/s
     - 1
     - 0, 10, 14
     - 189.8 mV, 0.865
     - 176.2 mV
     - 181.3 mV, 0.83
     - 20.7
   * - 10 Gb/s
     - 2
     - 0, 10, 14
     - 224.9 mV, 0.865
     - 210.9 mV
     - not run
     - 21.5
   * - 10 Gb/s
     - 3
     - 0, 10, 14
     - 258.9 mV, 0.865
     - 244.5 mV
     - not run
     - 22.2
   * - 5 Gb/s
     - 0
     - 0, 0, 14
     - 223.8 mV, 0.745
     - 210.9 mV
     - not run
     - 40.0
   * - 5 Gb/s
     - 1
     - 0, 0, 14
     - 276.2 mV, 0.745
     - 262.9 mV
     - 266.9 mV, 0.74
     - 41.5
   * - 5 Gb/s
     - 2
     - 0, 0, 14
     - 326.9 mV, 0.745
     - 313.8 mV
     - not run
     - 43.0
   * - 5 Gb/s
     - 3
     - 0, 0, 14
     - 376.3 mV, 0.74
     - 362.6 mV
     - not run
     - 44.4
   * - 2.5 Gb/s
     - 0
     - 0, 0, 14
     - 368.1 mV, 0.695
     - 355.3 mV
     - not run
     - 79.9
   * - 2.5 Gb/s
     - 1
     - 0, 0, 14
     - 455.6 mV, 0.69
     - 442.5 mV
     - 447.1 mV, 0.715
     - 83.0
   * - 2.5 Gb/s
     - 2
     - 0, 0, 14
     - 540.8 mV, 0.69
     - 527.8 mV
     - not run
     - 85.9
   * - 2.5 Gb/s
     - 3
     - 0, 0, 14
     - 623.9 mV, 0.69
     - 610.6 mV
     - not run
     - 88.8

At 5 and 2.5 Gb/s the scan runs at post 0 only, because the duty code moves no
edge of a repeated bit and every post would fill the scan's range
(doc/notes/lane_scan-rate-posts.md). The ``blocks`` bench trains the model at
5 Gb/s at every corner, and its rows hold that mode's eye there: 276.1, 262.3
and 282.7 mV high and 0.745, 0.75 and 0.735 data UI wide at typical, slow and
fast (CI run of 1b004d9).

Logic
-----

``lane_ctrl`` (``rtl/``) trains the lane and feeds it. It runs on ``clk_word``
(156.25 MHz) and ``clk_gear`` (312.5 MHz) from the lane's own dividers, and its
reset is released by one synchroniser on each clock. Its outputs drive the lane's
code pins directly: the tap codes as thermometer units (``ffe_pre_units``,
``ffe_post_units``, registered on the edge that updates the binary
``ffe_pre`` and ``ffe_post``), the duty code, and the detector's strobe and
chopper. A 64:32 gearbox sends ``tx_word[0]`` first on the line, and a PRBS
generator and checker (PRBS7, PRBS15 or PRBS31) serve training and test.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x00
     - TAPS
     - [2:0] pre, [11:8] post
     - pre 0, post 10
     - tap units; a write is clamped to pre + post ≤ 14 (post first, pre takes
       what is left) and sets STATUS.clamped; the margin scan loads post
   * - 0x01
     - DUTY
     - [5:0]
     - 0
     - stored duty code, two's complement, −32 to +31; loaded by calibration,
       by the margin scan, and by a wake recheck with the scan's offset
   * - 0x02
     - MODE
     - [0] scan, [1] duty_manual, [2] tx_data, [3] idle, [5:4] rate,
       [9:8] pattern, [12] invert_line, [13] invert_check
     - 0
     - margin scan after calibration; skip calibration and use DUTY; send
       ``tx_word`` once trained; enter idle; rate 0, 1, 2 for 10, 5 and
       2.5 Gb/s; pattern 0, 1, 2 for PRBS7, PRBS15 and PRBS31; invert the
       data on ``ser_data``; invert the checker's input. A write with rate 3 or
       pattern 3 is ignored whole and sets STATUS.bad_code
   * - 0x03
     - CONTROL
     - [0] retrain, [1] clear
     - 0
     - write-only pulses: restart training from reset; clear ERRORS and the
       clamped, bad_address, lock_lost and bad_code flags
   * - 0x04
     - STATUS
     - [0] trained, [1] cal_fail, [2] locked, [3] scan_clipped, [4] clamped,
       [5] bad_address, [6] pd, [7] lock_lost, [11:8] state, [15:12] state at
       failure, [16] bad_code
     - 0
     - read only; lock_lost is set when the checker drops lock and held until
       cleared, bad_code by a refused MODE or SWING write
   * - 0x05
     - ERRORS
     - [31:0]
     - 0
     - checker bit errors counted while locked since the checker started or
       ERRORS was cleared, saturating
   * - 0x06
     - FLIP
     - [6:0] chop low, [14:8] chop high
     - 0
     - flip code of each detector polarity, seven-bit signed
   * - 0x07
     - SCAN_RANGE
     - [3:0] first, [11:8] last
     - 0, 14
     - post codes that the margin scan sweeps
   * - 0x08
     - SCAN_RESULT
     - [5:0] start, [14:8] width, [19:16] post
     - 0
     - error-free duty region found by the last scan, and its post code
   * - 0x09
     - SWING
     - [2:0]
     - 1
     - driver swing code 0 to 3, to ``swing_code``; a write of 4 to 7 is
       ignored and sets STATUS.bad_code

A write to any other address is ignored and sets STATUS.bad_address.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Clock
     - Function
   * - ``clk_word``, ``clk_gear``
     - 1
     - in
     -
     - 156.25 and 312.5 MHz from the lane's dividers
   * - ``rst_n``
     - 1
     - in
     -
     - the lane's asynchronous reset, released on each clock by a synchroniser
   * - ``tx_word``
     - 64
     - in
     - ``clk_word``
     - data, ``tx_word[0]`` first on the line
   * - ``ser_data``
     - 32
     - out
     - ``clk_gear``
     - to the TSPC tree, ``ser_data[0]`` first on the line
   * - ``rx_word``
     - 64
     - in
     - ``clk_word``
     - recovered word from the receiver, ``rx_word[0]`` first received
   * - ``ffe_pre``, ``ffe_post``
     - 3, 4
     - out
     - ``clk_word``
     - tap units, binary
   * - ``ffe_pre_units``, ``ffe_post_units``
     - 7, 15
     - out
     - ``clk_word``
     - the same tap units as thermometer codes, to the driver's ``pre`` and
       ``post`` pins
   * - ``swing_code``
     - 2
     - out
     - ``clk_word``
     - SWING, registered like the tap codes, to the driver's ``swing0`` and
       ``swing1`` pins; 1 after reset
   * - ``duty_code``
     - 6
     - out
     - ``clk_word``
     - two's-complement duty code, to ``dc0`` … ``dc5``
   * - ``dcc_strobe``, ``dcc_chop``, ``dcc_dec``
     - 1 each
     - out, out, in
     - ``clk_word``
     - comparator strobe, detector polarity, comparator decision
   * - ``pd``
     - 1
     - out
     - ``clk_word``
     - power-down of the CML data path and driver in idle
   * - ``rx_phase``
     - 2
     - out
     - ``clk_word``
     - receiver sampling phase: 0 centre, 1 early, 2 late, by 0.20 UI
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - 6, 32, 1, 32
     - in, in, in, out
     - ``clk_word``
     - register access; ``reg_rdata`` follows ``reg_addr`` one cycle later
   * - ``trained``, ``cal_fail``, ``locked``, ``scan_clipped``
     - 1 each
     - out
     - ``clk_word``
     - status

Modes
~~~~~

MODE.rate lowers the data rate by repeating bits, while the line, the CML data
path and the FFE keep running at 10 Gb/s, so the FFE's taps stay one 100 ps UI
apart. At 5 Gb/s each word carries 32 data bits and at 2.5 Gb/s 16, taken from
the low bits of the PRBS word or of ``tx_word``, and the gearbox sends each of
them two or four times running. The generator and the checker advance by the
data bits of a word. ``rx_word`` carries the repeated line bits as received,
and the checker takes one bit of each repeat at a fixed place (every second or
fourth bit from ``rx_word[0]``). Whatever the alignment of the repeats in
``rx_word``, every data bit is then checked once, so an error in another copy
of a repeat is not counted. Lock takes 128 words and its loss four words in a
row with a quarter of their data bits wrong at every rate (16, 8 and 4 bits).

.. list-table::
   :header-rows: 1

   * - MODE.pattern
     - Sequence
     - Polynomial
   * - 0
     - PRBS7
     - x^7 + x^6 + 1
   * - 1
     - PRBS15
     - x^15 + x^14 + 1
   * - 2
     - PRBS31
     - x^31 + x^28 + 1

Each pattern runs in Fibonacci form from an all-ones register, and a new
pattern reseeds the generator. The checker seeds its reference from the last 31
data bits received, so a word of 16 data bits can still seed PRBS31.
MODE.invert_line inverts the data on ``ser_data`` (PRBS and ``tx_word``) and
MODE.invert_check inverts ``rx_word`` ahead of the checker. The 1010 that the
duty step sends is never repeated or inverted, because the detector reads the
main tap's predriver. A line inverted on one side only never locks and ends in
``cal_fail`` at the lock step.

A new rate or pattern written during training restarts training from reset,
as CONTROL.retrain does. Once trained, it sends the lane back to the lock step
with the checker restarted and ERRORS cleared. A change of polarity alone
restarts nothing. After reset the lane sends PRBS7 at 10 Gb/s without
inversion, word for word as before the modes were added.

SWING holds the driver's swing code, which reaches ``swing_code`` on the same
edge as the tap codes reach theirs. Each of the driver's 32 units has eight bias
units of 50 µA on ``nb`` and six more in two switched groups, two on
``swing0`` and four on ``swing1``, so the codes give 8, 10, 12 and 14 bias
units a unit (12.8, 16, 19.2 and 22.4 mA in all). Every unit scales alike, so
the taps' weights are kept. A pass gate in ``ffe_drv`` joins a group's gates to
``nb`` while its bit is high and a pull-down holds them at ground while it is
low. Code 1, the reset value, gives the 16 mA that the lane was designed
around.

Training
~~~~~~~~

From reset the sequencer holds ``pd`` for 16 words, waits 313 words (2.0 µs)
for bias, calibrates the duty code, optionally runs the margin scan, and waits
for the PRBS checker to lock on 128 error-free words before it raises
``trained``. Each step has a time-out that ends in ``cal_fail``: 375 words for the
duty calibration and 141 words for lock. Calibration searches each detector
polarity over the whole code range by six decisions, with 24 words of settling
after every code or polarity change, and sets the code midway between the two
flip codes. A flip code at either end of the range also ends in ``cal_fail``.
While it calibrates, and while a wake rechecks the code, the logic sends 1010
(every even bit one) in place of PRBS7, because the detector reads the main
tap's predriver output. The PRBS7 generator runs on meanwhile.

Once locked, the checker drops lock after four words in a row with 16 or more
of their 64 bits wrong. A slipped PRBS7 stream gives 27 to 37 wrong bits in
every word, but never more than half in two words running, and random errors
at a bit error ratio of 0.1 reach 16 in a word with a probability of 4.5e-4.
The checker then searches again and sets STATUS.lock_lost. READY returns to
the lock step without restarting the checker, so ERRORS keeps what it counted,
and lock must come back within the 141-word time-out.

The figures below come from the logic bench (``benches/logic.py``), which runs
the RTL in Icarus under cocotb around the statistical model built from the
typical corner's schematic blocks (``signoff sim signoff/lane.toml logic``, 24
cases, no failure). They are model figures.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - Cold training from reset
     - trained at 5.07 µs, pre 0, post 10, duty code 13; flip codes 14 and 13
   * - Comparator offset +3σ and −3σ (±7.0 mV)
     - flip codes 5 and 22, duty code 13, and 23 and 5, duty code 14
   * - Comparator stuck high or low
     - ``cal_fail`` after 326 words, within the 375-word time-out
   * - Write of pre 7, post 15
     - stored as pre 0, post 14, clamped flag set
   * - Nine bit errors injected after lock
     - ERRORS reads 9
   * - Far-end bit order
     - 32 549 received data bits follow the line in order; 652 words of 1010
       in one block for the duty step
   * - Received stream one bit late once trained
     - lock dropped after 9 words, READY again 130 words later, 194 bit
       errors counted, lock_lost set
   * - PRBS7 at 5 and 2.5 Gb/s
     - trained at 5.03 µs in both; 4096 line bits each sent 2 or 4 times,
       every data bit on PRBS7; 4 flips on checked bits counted as 4, 4 flips
       beside them not counted
   * - PRBS15 at 10 Gb/s, PRBS31 at 2.5 Gb/s
     - trained at 5.03 and 5.04 µs; every data bit on its polynomial, 4 of 4
       flips counted; a slip of one data bit dropped lock after 9 words and
       READY came back 130 words later
   * - Line and checker both inverted
     - trained at 5.03 µs, the line is inverted PRBS7, 4 of 4 flips counted,
       652 words of 1010 uninverted in one block for the duty step
   * - Line or checker inverted alone
     - ``cal_fail`` in the lock step in both
   * - SWING written 0 to 3, then 4 to 7
     - 1 after reset; each of 0 to 3 at ``swing_code`` one word after its
       write; 4 to 7 refused, 3 kept, bad_code set and cleared by
       CONTROL.clear
   * - MODE with rate 3 or pattern 3; new rate in the duty step and new
       pattern in the lock step; new pattern once trained
     - both writes refused whole with bad_code set; each change restarted
       training from reset, and PRBS31 at 5 Gb/s trained 790 words after the
       retrain; the new pattern once trained went to the lock step and READY
       came back after 135 words

The training trace of the cold-training case is below.

.. image:: training_trace.png

Idle and wake
~~~~~~~~~~~~~

MODE.idle raises ``pd``, which turns off the CML data path and the driver while
the clock path, the dividers and the logic keep running, and every code is kept.
Clearing it restores the codes, waits 2.0 µs for bias, rechecks each detector
polarity by the full search (12 decisions), and waits for checker lock. In the
logic bench the lane woke to checker lock in 4.95 µs (model), against the
specification's 20 µs, with the flip codes moved by four codes during idle and
found again. A stored code of +30 whose flip codes moved past the top of the
range saturates at +32 and ends in ``cal_fail`` instead of wrapping. After a
margin scan the recheck loads its midpoint plus the scan's offset from the
detector's code, held within −32 to +31. In the logic bench a detector that read
three codes high (16) scanned to code 13 at post 3, and after a drift of four
codes during idle the wake set 17, the new midpoint 20 less 3 (model).

The idle currents below come from ``make lane-idle``, which runs the whole
transistor lane (final muxes and predrivers extracted) with ``pd`` high from 14
to 24 ns of a 40 ns run and averages the last 6 ns of idle. The clock path keeps
most of its running current, so idle saves the data path and the driver only.
That run was made before the driver's cascodes and was not repeated. The driver
bench now runs its pre 7, post 7 case through idle and both ``pd`` edges at every
corner, and the ``driver_stress`` row holds its stress to 1.0. The predrivers'
shift keeps a floor of about 0.2 V from R6 while the bias comes back after a
wake, since their off devices' Vce peaks then.

.. list-table::
   :header-rows: 1

   * - Idle current
     - Typical
     - Slow
     - Fast
   * - VCC, whole lane
     - 25.5 mA
     - 26.7 mA
     - 26.7 mA
   * - VCC, clock path, detector and bias
     - 18.6 mA
     - 17.8 mA
     - 19.8 mA
   * - VDD, whole lane
     - 2.0 mA
     - 1.7 mA
     - 2.3 mA

Margin scan
~~~~~~~~~~~

With MODE.scan set, the sequencer sweeps the duty code over eight codes either
side of the detector's code for each post code of SCAN_RANGE, and counts checker
errors with the receiver told by ``rx_phase`` to sample 0.20 UI early and then
0.20 UI late. A point is good when the checker stays locked and counts no error
in either window. A window that starts without lock waits up to 141 words for
it, and its point fails if none comes.

Each run of good points at one post code is a region, and a region that reaches
a sweep end is cut. Because a cut region's true width can only exceed its
measured width, regions rank by measured width. At equal widths a bounded region
ranks ahead of a cut one, and of equal cut regions the one at the post code
nearest the stored post (TAPS) ranks first, then the lower post. Regions that
still tie keep the first found. The chosen post code is stored. A bounded region
sets its centre as the duty code. A cut region sets ``scan_clipped`` and keeps
the detector's code if that code lies inside it, and otherwise sets the centre
of the part that was swept.

The logic bench's scans around the model of the typical blocks (``mux_pdrv`` and
its spiral extracted, the other blocks schematic, 45/55 bench clock, detector
code 13, sweep 5 to 21) gave the results below. The
error-free region is bounded in the sweep at post 2 and 3 only, and from post 4
up it fills the sweep.

.. list-table::
   :header-rows: 1

   * - Case
     - Posts
     - Detector
     - Region
     - Duty code
     - ``scan_clipped``
   * - ``scan_centre``
     - 2 to 3
     - 13
     - 10 codes from 9 at post 3
     - 13
     - 0
   * - ``scan_clipped``
     - 3 to 5
     - 13
     - 17 codes from 5 at post 5
     - 13
     - 1
   * - ``scan_outside``
     - 2 to 3
     - 7 (reads six codes low)
     - 7 codes from 9 at post 3
     - 12
     - 1
   * - ``scan_training``
     - 6 to 14
     - 13
     - 17 codes from 5 at post 10
     - 13
     - 1

In ``scan_clipped`` the cut regions at post 4 and 5 outrank the bounded 10 codes
at post 3, and post 5 lies nearest the stored post 10. In ``scan_outside`` the
region at post 3 is cut by the sweep's top end and outranks the bounded 2 codes
at post 2, and the detector's code lies outside it. ``scan_training`` trains
from reset in scan mode over post 6 to 14 and keeps post 10, since every post
fills the sweep. The model benches (``blocks`` and ``lane``) train this way. In
the ``blocks`` bench (model, blocks as above) the scan kept pre 0,
post 10 and the detector's code at every corner (13 at typical and slow, 14 at
fast), each in a cut region of 17 codes, and training took 116.6 µs against
5.07 µs for cold training.

Implementation
~~~~~~~~~~~~~~

``flow/run.sh`` takes ``rtl/`` through the kit's stock ORFS flow on its
standard cells (``make flow``, or the ``flow`` bench), with four OpenROAD threads.
It times the routed block from its extracted parasitics at the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries with a 5% derate, both
clocks from one divider, and ``ser_data`` constrained against the TSPC tree's
capture edge. The run below is the ``flow`` bench in the clean-clone CI run of
76d3c35, on four OpenROAD threads. The same logic with the swing code's reset
value at 2 gave +0.1736 and +0.065 ns (run of 6baec7a, 7.2 minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Detailed-route violations
     - 0
   * - Worst setup slack, slow library
     - +0.119 ns
   * - Worst hold slack, fast library
     - +0.017 ns
   * - Derate
     - 5%
   * - Fastest clock
     - 312.5 MHz

Duty-cycle detector
-------------------

The detector reads the main tap's predriver output (``mainp``, ``mainn``), which
carries 1010 while the logic calibrates or rechecks the duty code, so the final
mux and the predriver, whose mismatch moves the high time by about 1.9 ps rms
(doc/notes/duty-detector-tap.md), lie inside the loop. It reads it through a CML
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
series, lines 2.56 µm wide and 0.24 µm apart, and 25 vias at each change of
layer. A Grover segment calculation over the segments that the layout script
draws (``python3 -m minpex.spiral``) gives 0.50 nH and 11.3 Ω at 27 °C. Its
capacitance comes from Magic's extraction of the drawn layers, each as its own
net (``make spiral-layers``): 8.15 fF at the Metal2 end, 4.46 fF at the Metal5
end and 2.05 fF across the coil. Self-resonance is 71 GHz with the Metal5 end
grounded. The Metal2 end goes to the supply side.

Drawn block
-----------

The last CML mux, its emitter followers and its predriver, with four spirals,
are drawn by ``layout/mux_pdrv.tcl`` in Magic from the kit's npn13G2 cells and
PCells (``make layout``), 11 098 µm² in all. The predriver's common resistor R3
is 3 µm wide for its 3.4 mA, and R10 (113 Ω) under the emitter followers'
collectors takes 0.16 V off their Vce. ``signoff run
signoff/mux_pdrv.toml`` finds no DRC error in the block or the spiral, and the
swing row on the extracted block, through the driver and pads at FFE off, is met
at every corner. LVS can't judge the spirals, which neither Magic nor the kit's
deck extracts as a device, so the block's wiring is compared with the spirals
cut to their two ends, a test traces each drawn spiral as plain metal and fails
unless its ports are one net, and the item stands in ``signoff/pending``. The
lane, the driver, the duty and the model benches simulate this extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Swing at 1010, FFE off, extracted block (``final`` bench)
     - 840 mVppd
     - 785 mVppd
     - 869 mVppd
   * - Wiring capacitance of the block, extracted
     - 356 fF
     -
     -

.. image:: layout.png

Channel
-------

The channel is a coupled differential trace of 30 cm (odd-mode impedance 50 Ω,
dielectric constant 4.2, loss tangent 0.022, skin resistance growing as √f). It
loses 14.0 dB at 5 GHz between 100 Ω terminations, and 14.2 dB with the 200 fF
pads at both ends. ngspice simulates it as a vector fit of each mode with the
delay taken out and a lossless line behind it (``python3 -m minpex.channel``).
Its far-end pulse peaks 2.06 ns after the source pulse and stays within 1% of
its peak from 15 UI after that.

Boards of the same material from 6 to 24 dB at 5 GHz (128.6 to 514.3 mm) are
generated with the same subcircuit name and ports by ``python3 -m
minpex.channel --loss-db 18`` or ``--length-mm 400``, into ``--output`` or else
into ``models/channel.spice``, which the lane bench includes. The header of the
file gives the board's loss, length, far-end delay and fit figures, and the lane
bench sets the length of its run from that delay. A loss or length outside the range, or a fit
whose largest gain exceeds 1.001 up to 200 GHz, is refused and no file is
written. Over the range the fit is within 4.0e-3 of each mode's terms, and its
ngspice pulse response is within 0.15% of the FFT of Sdd21. The 24 dB board
(514.3 mm) peaks 3.54 ns after the source pulse and settles within 1% in 33 UI.

.. image:: channel_loss.png
