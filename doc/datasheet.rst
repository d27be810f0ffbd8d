forcml receiver slice
=====================

forcml is a 2.0 GBd NRZ receiver slice in IHP SG13G2 1.2 V CMOS, placed in the I/O ring of an
accelerator chip that links to its neighbours over a board trace or a short twinax cable. It
equalises and samples one differential lane at half rate, recovers the sampling phase with a
64-code CML phase interpolator and delivers 8 data and 8 edge bits every 4 ns. The receiver logic
rx_logic widens them to a 16-bit word at 125 MHz, trains the CTLE setting and closes a bang-bang
CDR loop through the interpolator code. Every CML stage is fully differential with rppd loads and
nMOS tails mirrored from one reference current, so supply ripple mostly moves common modes.

Every figure in the tables below is written by ``make datasheet`` (doc/datasheet.py) from the build
folder of one CI run, and each table or plot names that run and its view: the model, the
schematic, or the schematic with the clock path extracted from its layout.

Block diagram
-------------

- The pad pair feeds an rppd 100 ohm termination to an internal common mode (rx_term), with
  200 fF of pad and ESD on each pin.
- A two-stage source-degenerated CML CTLE (ctle) has a switched degeneration capacitor for the
  long (high boost) and short (low boost) settings, selected by ``long``.
- A three-stage CML limiting amplifier (la) carries an offset loop that senses its output through
  a low-pass filter and injects a correcting current at the CTLE output.
- Half-rate CML master-slave samplers D0 and D1 take the data on both edges of the data clock,
  and E0 and E1 take the edges of the edge clock, a quarter cycle later. Together they form an
  Alexander phase detector.
- Two CML clock buffers shape the quadrature 1 GHz clocks towards sines. Two interpolator slices
  (pi_slice, data and edge) mix them with unequal unit currents sized to the arctangent law, so
  each code moves the sampling edge by close to one 64th of the 1 GHz cycle. Two more buffers
  drive each group of samplers.
- CML-to-CMOS converters (cml2cmos) feed four 1:4 demultiplexers (demux4) and the divider
  (clkdiv4) that makes ck250.
- One bias block mirrors the 50 uA reference into every tail. A damped MOS decap holds the die
  supply.

The interpolator slices and the clock buffers are drawn in Magic and simulated from their
extracted netlists. Every other cell is an xschem schematic simulated with junction areas and
estimated wire loads.

Ports and bit order
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Description
   * - padp, padn
     - in
     - pad pair, AC coupled on the board, 100 ohm to the internal common mode
   * - ckip, ckin, ckqp, ckqn
     - in
     - quadrature 1 GHz clocks, about 600 mVppd around 0.9 V
   * - iref
     - in
     - 50 uA reference current
   * - rst_n
     - in
     - asynchronous reset of divider and demultiplexers, active low
   * - long
     - in
     - CTLE setting, high selects the long channel (more boost)
   * - t1 .. t16
     - in
     - interpolator steering lines, t_k high steers unit k to the Q pair
   * - si, sq
     - in
     - interpolator sign lines, invert the I or the Q axis
   * - d0 .. d7
     - out
     - data bits, d0 to d3 from sampler D0 and d4 to d7 from D1
   * - e0 .. e7
     - out
     - edge bits, e0 to e3 from sampler E0 and e4 to e7 from E1
   * - ck250
     - out
     - 250 MHz word clock, rising at the start of each word
   * - vdd, vss
     - supply
     - 1.2 V and ground

The outputs change just after ck250 rises and are held for 4 ns. The bit order is the same at
every corner. In time order the data bits of one word are d0, d4, d1, d5, d2, d6, d3, d7, with d0
the earliest. Each edge bit lies between two data bits: e0 between d0 and d4, e5 between d4 and
d1, e1 between d1 and d5, and e6, e2, e7 and e3 likewise. e4 lies between the previous word's d7
and this word's d0.

Interpolator code c (0 to 63, one 1 GHz cycle) is decoded as quadrant q = c / 16 and position
j = c mod 16. Lines t1 to tn are high, with n = j in quadrants 0 and 2 and n = 16 - j in quadrants
1 and 3. si is high in quadrants 1 and 2, and sq in quadrants 2 and 3. rx_logic drives t1 to t16,
si, sq and long from these rules.

Operating conditions
--------------------

The slice runs from 1.2 V ±5 % at -20 to 100 C, with a 50 uA reference current into iref. In
every bench the supply reaches the die through 1 nH and 50 mohm of package, and a neighbouring
lane draws 0 to 10 mA from the die node in a PRBS pattern. The sign-off corners are:

.. include:: datasheet_tables.rst
   :start-after: .. part corners begins
   :end-before: .. part corners ends

The supply current and energy at typical are in the lane and energy tables below. The lane's own
supply current is counted, not the neighbour's.

Results of the CI run
---------------------

.. include:: datasheet_tables.rst
   :start-after: .. part run begins
   :end-before: .. part run ends

Every row of the specification as sign-off judged it in that run follows. A corner left blank is
one that the row does not name. Where a row holds several values at one corner (ripple
frequencies or mismatch samples), the worst is shown. The view column says what was simulated:
the model fitted from block runs of the same corner, RTL on Icarus around that model, or
transistors. Benches that instantiate clk_buf or pi_slice simulate them extracted, and the
data path is always the schematic. The ctle bench reads the CTLE's boost against its gain at
10 MHz, because the offset loop nulls the CTLE output below about 100 kHz. The same deck swept
from 1 Hz at ss (schematic, long setting, run by hand) puts the gain 1 dB under the flat band at
100 kHz and 10 dB under at 10 kHz.

.. include:: datasheet_tables.rst
   :start-after: .. part results begins
   :end-before: .. part results ends

Transistor lane
~~~~~~~~~~~~~~~

The lane bench fits the model from its own block runs, trains rx_logic on it, and then runs the
whole transistor lane over the long channel with the supply aggressor at the setting and code
that the logic found.

.. include:: datasheet_tables.rst
   :start-after: .. part lane begins
   :end-before: .. part lane ends

.. figure:: datasheet_eyes.png

   Sampler input eyes of the transistor lane (schematic data path, extracted clock path) over the
   compared bits, at the codes that rx_logic found on the model, from the lane bench of the CI run
   named above, which runs the short channel beside the long one at tt.

Channel budgets
---------------

Both channels are our own RLGC ladders with skin and dielectric loss, and no compliance with a
standard is claimed. Their insertion loss is in the plot below (``make channel-plot``, ngspice .ac
of the ladders and the analytic line).

.. figure:: channel_loss.png

   Differential insertion loss of the long and short channels, from the channel generator.

The pulse response is the CTLE output for one bit sent from the transmitter, as the block runs of
the model bench measured it, in the setting that the logic chose. Its cursors are taken one UI
apart from its peak. The eye at the sampler input comes from the transistor lane and from the
model.

.. include:: datasheet_tables.rst
   :start-after: .. part channels begins
   :end-before: .. part channels ends

The timing and voltage budgets below are printed by ``python3 -m model budget`` on the model
parameters of the CI run's model bench, the long channel's timing budget at tt, ss and ff and the
rest at tt. The budget column holds the architecture's allocations, set for the long channel at
the slow corner. A measured item comes from the block runs or the logic runs of the model bench
at that corner: the supply item from the clock and data paths at vdd - 30 mV and vdd + 30 mV, the
sign-change kick from the clock path, and the dither from the lock runs at +300 and -300 ppm.
Items that no run measures are applied at their allocation. The short channel has no lock runs,
so its dither is applied at its allocation too.

Long channel, timing:

.. include:: datasheet_tables.rst
   :start-after: .. part budget-long-timing begins
   :end-before: .. part budget-long-timing ends

Long channel, voltage at the LA input:

.. include:: datasheet_tables.rst
   :start-after: .. part budget-long-voltage begins
   :end-before: .. part budget-long-voltage ends

Short channel, timing:

.. include:: datasheet_tables.rst
   :start-after: .. part budget-short-timing begins
   :end-before: .. part budget-short-timing ends

Short channel, voltage at the LA input:

.. include:: datasheet_tables.rst
   :start-after: .. part budget-short-voltage begins
   :end-before: .. part budget-short-voltage ends

Error rate
~~~~~~~~~~

The error rate is an estimate from the model's statistical eye, not a count. It assumes 3 ps rms
random jitter on the sampling instant and 1 mV rms noise referred to the LA input, and takes the
codes that rx_logic held after lock at 0 ppm. A transistor run of a few hundred bits proves no low
error rate, and ngspice's devices are silent in transient, so the transistor column says only
that the compared bits were right.

.. include:: datasheet_tables.rst
   :start-after: .. part errors begins
   :end-before: .. part errors ends

.. figure:: datasheet_bathtub.png

   Statistical bathtub of the model at tt for both channels, an estimate with 3 ps rms random
   jitter and 1 mV rms noise, from the model bench of the CI run.

Dither and jitter tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench holds rx_logic (RTL on Icarus) in lock around the model of each corner at
+300 and -300 ppm for 100,000 bits each, and gives the code dither, peak to peak about its trend.
The jitter tolerance at a frequency is the largest sinusoidal jitter for which the locked loop's
sampling phase, with the bounded items of the timing budget (the measured supply and sign-change
items, the offset and mismatch allocations), stays inside the model's 1e-12 horizontal eye.

.. include:: datasheet_tables.rst
   :start-after: .. part jitter begins
   :end-before: .. part jitter ends

.. figure:: jtol.png

   Jitter tolerance of the model with rx_logic from 0.1 to 20 MHz at tt, ss and ff, against the
   specification's points at 1 and 10 MHz. From ``make jtol-sweep`` (doc/model.md), outside CI.

.. figure:: datasheet_training.png

   Interpolator code against word while rx_logic (RTL on Icarus) trains on the model at tt over
   the long channel: lock, the margin scan of each setting, the walk to the middle of the better
   run and the final lock. From the lane bench of the CI run.

Supply sensitivity
------------------

The ripple bench puts 60 mVpp on the supply of the clock path and its sampler and cml2cmos loads,
holds the code at 12, and prints the peak-to-peak displacement of the sampling edges, worst of
four ripple phases and four sampler clocks (extracted clock path, schematic loads).

.. include:: datasheet_tables.rst
   :start-after: .. part ripple begins
   :end-before: .. part ripple ends

The whole lane at tt with the aggressor on is the lane bench's long-channel run at tt in CI, at the
code that rx_logic found. The run with the aggressor off is the fixed-code lane at code 12 under
``make lane-quiet`` (prbs_tt with aggressor=0), outside CI.

.. include:: datasheet_tables.rst
   :start-after: .. part aggressor begins
   :end-before: .. part aggressor ends

Energy by block
---------------

CI prints only the lane's total energy per bit. The split below comes from ``make energy``, which
writes a deck with bench/energy.tcl and runs it once: the prbs_tt lane at tt (code 12, long channel, aggressor on,
schematic data path, extracted clock path) with every block fed through its own 0 V source. The
energy of each block is its mean current times the die supply over the window in the table,
divided by the bit rate, with the same code that measures the CI total. The blocks must add up to
the lane's supply current within 1 %, or the generator stops. The termination has no supply pin,
and its common mode comes from the bias block. The decap row is the net charge that the decap
took over the window.

.. include:: datasheet_tables.rst
   :start-after: .. part energy begins
   :end-before: .. part energy ends

The CI total is averaged over every compared bit and this split over a shorter window, so the two
totals differ by the data pattern and the aggressor activity inside the window.

Short channel on transistors
----------------------------

CI runs the short channel on transistors at tt only, inside the lane bench. ``make lane-short`` runs
it alone at ss and ff outside CI (bench lane_short of bench/short.toml), and its results are
recorded here whether they pass or fail.

.. include:: datasheet_tables.rst
   :start-after: .. part short begins
   :end-before: .. part short ends

Lane across a quadrant boundary
-------------------------------

The codes that the lane bench replays after lock need not reach a quadrant boundary, where the
sign lines of the interpolator move. ``make lane-sign`` (bench lane_sign of bench/sign.toml,
outside CI) trains rx_logic as the lane bench does, then forces the code back and forth across the
boundary nearest the trained code as fast as rx_logic walks it, and replays those lines in the
long-channel lane with the supply aggressor on at tt, ss and ff. Each run is recorded here whether
it passes or fails.

.. include:: datasheet_tables.rst
   :start-after: .. part sign begins
   :end-before: .. part sign ends

Interpolator, offset and logic flow
-----------------------------------

The interpolator steps come from the pi bench (64 codes around one 1 GHz cycle, with 8 mismatch
samples at tt) and from the code table of the lane bench's block runs.

.. include:: datasheet_tables.rst
   :start-after: .. part interpolator begins
   :end-before: .. part interpolator ends

The residual input-referred offset is the sampler-input DC with the pads at rest and the offset
loop settled, divided by the pad-to-sampler gain at 100 MHz, over 10 mismatch samples at tt
(bench offset).

.. include:: datasheet_tables.rst
   :start-after: .. part offset begins
   :end-before: .. part offset ends

rx_logic goes through the kit's stock OpenROAD flow and is timed at the slow and fast Liberty
corners with a 5 % derate (bench flow).

.. include:: datasheet_tables.rst
   :start-after: .. part flow begins
   :end-before: .. part flow ends

Known limitations
-----------------

Every open item of signoff/pending at the time the tables were made, rows that sign-off still
fails and findings that have no row yet:

.. include:: datasheet_tables.rst
   :start-after: .. part pending begins
   :end-before: .. part pending ends
