Tatrom datasheet
================

Tatrom is a 256-bit mask-ROM macro on SKY130 that holds 64 words of 4 bits.
It reads one word in a 25 MHz cycle of eight clocks from a 200 MHz clock, and
it is built to read correctly while its 1.8 V supply carries 100 mV of ripple.

The selected wordline turns on one cell in each of four column groups. A
regulated-cascode current conveyor holds the selected bitline at VCLAMP
(0.3 V) and copies the cell current into a high-impedance sense node, where
it is compared with half the current of an always-on reference cell. A
current-mode latch resolves the difference at sense enable. The bitline never
swings, so the decision rests on a current ratio and a supply step moves it
very little. A cell that is not coded cuts the clamp off, and its bitline
then rises above VCLAMP until the clamp's gate charge is spent. The next read
of a 1 pulls it back.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 200 MHz clock, 50% duty. The sequencer acts on both edges.
   * - RST_N
     - input
     - Asynchronous reset, active low. It turns the wordlines off, sets LRST,
       clears DOUT, sets ROW to 0 and CSEL to 0001. With PD low it skips the
       wake-up count, so for the first read after power-up hold PD high until
       RST_N has risen, then lower it (Wake-up).
   * - READ
     - input
     - Starts a read at the rising CLK edge that samples it high while the
       sequencer is idle or in the last cycle of a read. It is ignored while
       a read is busy.
   * - ADDR[5:0]
     - input
     - Word address, sampled with READ. ADDR[5:2] selects the row and
       ADDR[1:0] the column group, so bit b of a word sits in column
       4b + ADDR[1:0].
   * - SAE_DLY[2:0]
     - input
     - Sense enable delay k in 5 ns clock cycles. A value of 0 is taken as 1.
   * - PD
     - input
     - Power-down, active high, asynchronous. It turns the wordlines, the
       reference cell and the OTA tails off at once, parks the latches and
       stops the sequencer's clock behind the port, so CLK may be stopped
       while it is high. READ is ignored while PD is high and for N_WAKE = 40
       clocks after its fall has been synchronised.
   * - FT
     - input
     - Flow-through, a static strap. Low: DOUT is registered at fall k. High:
       DOUT follows Q from rise k and holds from fall k.
   * - VCLAMP
     - analog input
     - Bitline clamp voltage, 0.3 V. It is decoupled inside by a MIM capacitor.
   * - IBIAS
     - analog input
     - Bias current, 10 uA drawn out of the pin. It sets VBP for the OTA tails
       through an internal PMOS diode.
   * - DOUT[3:0]
     - output
     - Read data, registered on the falling CLK edge k (FT low) or passed
       from rise k and held from fall k (FT high), and held until the next
       read gives its word. DOUT holds its word through power-down.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

Operation
---------

A read starts at the rising CLK edge (rise 0) that samples READ high. ADDR is
registered there, and ROW and CSEL change. With k = SAE_DLY, the sequencer
then steps through the edges below. The wordline always rises two cycles
ahead of sense enable, so the sense path sees the same timing at every delay
and a long delay does not leave a cut-off clamp loop drifting through most of
the cycle.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Action
   * - rise 0
     - ADDR is registered and ROW and CSEL change. For k of 1 or 2, WLEN rises.
   * - rise k-2
     - For k of 3 or more, WLEN rises. LRST is still high.
   * - fall k-1
     - LRST falls and each sense node integrates its net current.
   * - rise k
     - SAE rises and the latches regenerate.
   * - fall k
     - DOUT registers Q and WLEN falls. Access time is counted from rise 0 to
       DOUT at half the supply.
   * - rise k+1
     - SAE falls and LRST rises. READ sampled high here starts the next read.

A read occupies k + 1 clock cycles, so every delay from 1 to 7 fits in the
read cycle of eight clocks. The diagram is drawn from the
sequence that the read testbench measures against (``tatrom/timing.py``),
which follows ``rtl/sequencer.sv``.

.. image:: datasheet_timing.png

Between reads each data conveyor is kept live by a replica cell that draws
about the on-current from X while IDLE is high. IDLE is the inverted far
end of a replica wordline, so the standing current stops when the selected
wordline reaches its far end.

Power-down
----------

PD acts on the analog blocks without a clock. The row decoder gates WLEN and
IDLE low and drives the reference wordline RWL low, so no cell is on. The bias
cell pulls VBP to VDD, which turns every OTA tail off, opens the path from its
diode to IBIAS and turns the filter transistor off. The sequencer drives LRST
low and SAE high, so each latch rests regenerated with no input stage at its
trip voltage. PD also sets the two flops of the sequencer's synchroniser, which
close the clock gate at the CLK port and reset the read state, so a read that
PD interrupts ends with an unspecified word in DOUT, never an unknown level.
The bias source is expected to sleep with the macro; in the testbenches it is
a kit NMOS mirror, which drops into triode when the path opens.

After PD falls, the synchroniser releases the read state at the second rising
CLK edge. WAKE, inside the macro, stays high for N_WAKE = 40 more clocks, and
while it is high a wide switch bypasses the bias cell's filter transistor so
VBP returns quickly. READ is first taken at the rising edge after WAKE falls.
N_WAKE is 34% longer than the slowest wake-up of the ``wake`` testbench, which
starts in the power-down state. A PD pulse taken with the clock stopped still
ends in a synchronised fall. RST_N applied while PD is high leaves the wake-up
count whole, but RST_N held across PD's fall or applied during the count ends
it early, so RST_N should stay high from PD's fall until the first read.

.. image:: datasheet_power_down.png

.. include:: datasheet_power_down.rst

The figure with the clock running leaves out the sequencer cells' own
capacitance, which takes it past 20 uA (Electrical characteristics).

Flow-through
------------

With FT high the DOUT latch is open from rise k to fall k, so DOUT follows Q
as soon as the sense latches resolve and holds from fall k, half a cycle
before SAE's fall clears Q. DOUT is not valid between rise k and the access
time. With FT low DOUT changes only at fall k, as in the registered mode
described above.

.. image:: datasheet_flow_through.png

.. include:: datasheet_flow_through_corners.rst

Output hold
~~~~~~~~~~~

DOUT keeps its previous word for a short time after the clock edge that
changes it, which a receiver clocked by the same edge can count on. The hold
is the first crossing of half the supply by any DOUT bit after that edge,
glitches included: in flow-through a bit that stays 1 drops at rise k, while
the latches are still resolving, and returns with Q. It is shortest at ff.

.. list-table::
   :header-rows: 1

   * - Mode
     - Edge
     - Hold at ff
     - Run
   * - FT low
     - fall k
     - 0.415 ns
     - read under ripple at ff, sign-off run of the clean-clone CI run of
       69999a2
   * - FT high
     - rise k
     - 0.377 ns
     - flow-through at SAE_DLY = 1 at ff, ``make corners`` on 8d5b2e8
       (``doc/corners_flow_through.rst``)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - Through 0.5 ohm in every testbench
   * - Supply ripple
     - 100 mV peak to peak
     - 13 MHz square wave with 1 ns edges, on 1.67, 1.8 and 1.93 V
   * - Temperature
     - -40 to 105 C
     -
   * - VCLAMP
     - 0.3 V
     - From a source through 1 kohm
   * - IBIAS
     - 10 uA
     - From a current source with 1 Mohm in parallel, or a kit NMOS mirror in
       the testbenches that enter power-down
   * - CLK
     - 200 MHz
     - Through 50 ohm with 200 ps edges
   * - Logic inputs
     - CMOS levels
     - Through 50 ohm with 200 ps edges, changing 1 ns after a falling CLK edge
   * - DOUT load
     - sky130_fd_sc_hd__inv_1 and 10 fF
     - Each bit

The corners of the sign-off run are tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistors and capacitors high), ff (1.98 V, 105 C, resistors and
capacitors low), sf (1.62 V, -40 C) and fs (1.62 V, 105 C). In this kit sf
has fast NMOS and slow PMOS, and fs slow NMOS and fast PMOS. The read
testbench centres the ripple on 1.67, 1.8 and 1.93 V, so that the supply
stays inside its range. The psrr and stability testbenches hold the supply at
the corner's own limit.

Electrical characteristics
--------------------------

The table gives every row of the sign-off configuration with its limit, the
worst figure over the corners and where it occurred. In the netlist column,
the extracted sense path means that colmux4, conveyor, refmirror and latch
were simulated from their extracted layouts (capacitance only), and the
sequencer from its routed netlist with the extracted capacitance of each net,
while bias, the wordline drivers, the row decoder and the array were schematics
with junction areas and estimated wire loads. The sign-off command words such a
row "met on the schematic" because some blocks of the run are schematics. The
record is that of ``signoff run -j 5 signoff/tatrom.toml`` on a2443e3, whose
circuits, testbenches, model and flow are those of this datasheet's commit.

The sequencer's sky130_fd_sc_hd cells are simulated from the kit's SPICE
netlists, which carry no junction areas and no wiring inside the cell, so the
supply currents, the standby current with the clock running and the
sequencer's delays in the whole-circuit testbenches leave out the cells' own
capacitance (the timing rows of the routed sequencer use the kit's Liberty).
The sign-off run's read decks, run again by hand with each of those cells
replaced by Magic's extraction of the kit's layout (capacitance and junction
areas), gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Kit's cell netlists (the record)
     - Cells' extracted layouts
   * - Supply current in power-down with the clock running at 200 MHz, under
       ripple, tt (row at most 20 uA)
     - 9.81 uA, met
     - 21.26 uA, not met
   * - Supply current in continuous reads, clean supply, tt (at most 1.2 mA)
     - 0.565 mA
     - 0.640 mA
   * - Access under ripple, SAE_DLY = 2, tt
     - 13.16 ns
     - 13.43 ns
   * - Access under ripple, SAE_DLY = 2, ss (at most 15 ns)
     - 13.57 ns
     - 14.05 ns
   * - Latch output valid ahead of the DOUT edge, ss (at least 0 ns)
     - 1.15 ns
     - 0.70 ns
   * - Flow-through access at SAE_DLY = 1 under ripple, ss (at most 8 ns)
     - 6.99 ns
     - 7.71 ns

Every word was read right in those runs.

.. include:: datasheet_rows.rst

Sense enable delay
~~~~~~~~~~~~~~~~~~

Access is set by the DOUT register edge at fall k, so it grows by one clock
period for each step of SAE_DLY. The analog path only has to be ready ahead of
that edge, which the latch slack below shows. With SAE_DLY = 1 the access is
7.5 ns plus the clock-to-output delay of the DOUT register, against the 8 ns
of the stretch row.

.. image:: datasheet_sae_access.png

.. include:: datasheet_sae.rst

Supply current
~~~~~~~~~~~~~~

.. include:: datasheet_supply.rst

The table of sense enable delays above gives the current under ripple at
each delay.

Wake-up
~~~~~~~

The wake-up testbench (``benches/wakeup.sp``) ramps VDD from 0 to the corner's
supply in 100 ns through 0.5 ohm, with the macro held in reset, the clock
stopped and the IBIAS and VCLAMP sources of the read testbench on from the
start. The wake-up time runs from VDD at 90% until both VBP and VCLAMP stay
within 1% of their final values (about 7 mV for VBP and 3 mV for VCLAMP at
tt). VBP is decoupled to VDD, so it follows the ramp with the PMOS diode's
source-gate voltage below it. A wake-up time of 0 means that the node was
already settled when VDD reached 90%.

The first read after power-up needs the bias settled, and a reset with PD low
skips the wake-up count. After power-up, hold PD high until RST_N has risen,
then lower it, so that the sequencer counts N_WAKE = 40 clocks, with the filter
transistor bypassed, before it takes READ. PD holds VBP at VDD through the
ramp, so the count starts from the power-down state that the ``wake``
testbench starts from (Power-down); no testbench runs this sequence from a
supply ramp. Reads made sooner after a fast supply ramp can return wrong
words: VBP is then near VDD and the OTA tails are starved until it discharges
through the filter transistor. A design that releases RST_N with PD low must
wait for the settling time of the table below before its first read, and that
table holds for the testbench's 100 ns ramp alone.

.. image:: datasheet_wakeup.png

.. include:: datasheet_wakeup_table.rst

Sense offset
~~~~~~~~~~~~

The offset of one sample is (I_trip - I_on/2)/I_on, where I_trip is the data
bitline current at which the latched output changes, found by bisection on
the data cell's gate with the read's own LRST, SAE and DOUT timing. The
mismatch of the cells, the OTAs, the mirrors and the latch all counts. Offsets
are untrimmed.

.. image:: offset_histogram.png

.. include:: datasheet_offset.rst

Clamp loop stability
~~~~~~~~~~~~~~~~~~~~

The clamp loop is opened between X and XS by Tian's method on a fully coded
bitline, and the margin is swept from the on-current down to the leakage of
an off cell by lowering the data cell's gate. The bitline pole falls with the
clamp current, so the margin falls from its value at I_on to a least value
at a small fraction of it, and rises again towards cut-off as the loop gain
falls. The table gives the margin at I_on, which the sign-off row judges, and
the least margin of each corner with the current where it occurred.

.. image:: datasheet_margin.png

.. include:: datasheet_margin.rst

Supply rejection
~~~~~~~~~~~~~~~~

Rejection is the ratio of the AC voltage on VDD to that on the clamped bitline
X, with one data path at I_on on a fully coded bitline.

.. image:: datasheet_psrr.png

.. include:: datasheet_psrr.rst

Read waveforms
~~~~~~~~~~~~~~

The first four reads of the read testbench (0x0, 0xF, 0x5 and 0xA from four
different rows) under ripple, at tt and at fs and 105 C, the slowest read
corner. X departs from VCLAMP by a few tens of millivolts on a read of a 1 and
rises on a read of a 0, where the clamp is cut off.

.. image:: datasheet_waves_tt.png

.. image:: datasheet_waves_fs.png

.. include:: datasheet_waves.rst

Every word of the image is read at tt and at fs and 105 C by ``make pattern``,
which records each word's value and access in ``doc/pattern.rst``.

1-kbit macro
------------

The 1-kbit macro holds 256 words of 4 bits in 64 x 16 cells and reads them
exactly as the 256-bit macro does, with the same pins except the address.
ADDR[7:0] is sampled with READ, ADDR[7:2] selects the row and ADDR[1:0] the
column group. Two 3-to-8 predecoders and 64 wordline drivers replace the
2-to-4 predecoders and 16 drivers, and one reference column of 64 cells
serves the four outputs through the same reference mirror.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - 256 bits
     - 1 kbit
     - Run
   * - Organisation
     - 64 x 4, 16 x 16 cells
     - 256 x 4, 64 x 16 cells
     -
   * - Address
     - ADDR[5:0]
     - ADDR[7:0]
     -
   * - Access, SAE_DLY = 2, under ripple, ss
     - 13.571 ns
     - 13.585 ns
     - CI of 69999a2; ``make signoff-1k`` on 64729f0
   * - Access, SAE_DLY = 2, under ripple, fs at 105 C
     - 13.220 ns
     - 13.233 ns
     - the same
   * - Supply current in those reads, ss and fs
     - 0.541 and 0.427 mA
     - 0.560 and 0.455 mA
     - the same
   * - Standby, PD high, clock stopped, tt
     - 0.061 uA
     - 0.106 uA
     - the same
   * - Wake-up count after PD's synchronised fall
     - 40 clocks
     - 40 clocks
     - the same RTL constant; both reads above start in power-down
   * - WLEN to the selected wordline's far end, worst corner
     -
     - 0.76 ns (ss)
     - ``make signoff-1k`` on 64729f0
   * - Transistors
     - 2,841
     - 4,451
     - counted in the read testbenches' netlists of 64729f0
   * - Sequencer cells after routing
     - 143
     - 151
     - the flow of each size on 64729f0

The 1-kbit figures are those of its own configuration, which is run outside
CI. Its reads cover ss and fs at 105 C, and ``make corners`` read the eight
words at tt, ff and sf with 0 bit errors and 13.17, 13.01 and 13.50 ns of
access (``doc/corners_kbit_reads.rst``). The supply current in continuous reads on a clean supply and
the wake-up testbench have not been run at 1 kbit.

Layout
------

colmux4, conveyor, refmirror and latch are drawn by Magic Tcl scripts in
``layout/`` and pass DRC, LVS and extraction in the sign-off run. The conveyor
mirror is one common-centroid row with a dummy at each end, and each
refmirror output is split into two halves placed symmetrically about the
diode units. The pictures show diffusion, poly, local interconnect and the
metals. Device counts include dummies, the compensation resistor and the MIM
capacitor.

.. include:: datasheet_layout.rst

.. image:: layout_colmux4.png

.. image:: layout_conveyor.png

.. image:: layout_refmirror.png

.. image:: layout_latch.png
