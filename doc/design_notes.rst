Design notes
============

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the design.

Array image and read order
--------------------------

The first read order rotated the column groups with the pattern (group
i + i div 4, pattern i mod 4) and took the rows as 9i mod 16. Every column group
then read all four patterns, but a swap of ADDR1 and ADDR5 opened a word that
always held the same pattern as the one asked for, so no image could reveal
it. The order is now an explicit list, ``data/read_order.txt``, found by a
search over rows and Latin-square group rotations for one in which every stuck
or swapped address bit and every swapped predecoded line changes a word.

The review asked for ripple edges of both polarities within 0.5 ns of rise 0,
fall k-1, rise k and fall k in some read. With continuous 40 ns reads and a
38.46 ns half period, an edge of one polarity moves by 3.08 ns from one read to
the next of its polarity, and sixteen reads span only 25 ns of the cycle. The
best ripple delay (0.08 ns) leaves one event 1.25 ns from its nearest edge. The
delay is kept at that best value and the 0.5 ns case stays an expected failure
in ``tests/test_timing.py``.

Read testbench run time
-----------------------

With a 50 ps print step ngspice also limits its internal step to 50 ps, and one
tt read of sixteen words took over 7 minutes of CPU. A 0.5 ns print step lets
the breakpoints of the sources and the truncation error set the step, and the
same run takes about 5 minutes with the same bit decisions.

The routed sequencer brought a read run to 8 to 11 minutes of wall time with
six runs at once in the sign-off run of efd66c6, over the plan's 5 minutes of
CPU. The sequencer alone, in a hand-run deck of 200 ns of reads at tt, took 80 s
of CPU on Yosys's gate netlist and 137 s on the routed one (15,800 Newton iterations against 9,200),
of which the 130 lumped net capacitances cost 31 s and the clock tree, the
inserted buffers and the clock gate the rest. The capacitances are the wire
loads that the routed netlist is there to bring, so they stay, and the read
row's time-out allows 20 minutes.

Sequencer
---------

WLEN and LRST are each set on one clock edge and cleared on the other. Set and
clear logic broke when the next read started on the last edge of the one
before (k = 1 chained every two clocks). Each output is now the exclusive-or of
a rising-edge and a falling-edge toggle, so only one input of the gate moves at
any edge and the output cannot glitch.

With ``splitnets -ports`` the gate netlist's ports became escaped bus bits that
the testbench could not bind. The option was dropped and the SPICE writer
names the bits ADDR0 to ADDR5 itself.

The first reset test of the Icarus bench fired 0.5 ns after SAE rose, so SAE's
two real edges fell inside one checked half cycle and the bench reported extra
edges. The reset now comes 2.2 ns after rise k.

Own subcircuits must not carry the kit's cell prefix. A wrapper named
``sky130_fd_sc_hd__inv_1_wrap`` was taken by the sign-off command for a kit cell
and refused for lack of a kit netlist.

Conveyor and bias
-----------------

The first bias (diode 4/1, tail 2/1) needed 1.38 V of VSG at sf, -40 C, so the
OTA tail was 110 mV short of saturation. The diode was widened to 20/1 and the
tail to 8/1, which puts both in weak inversion.

A 2/0.35 input pair missed the tail margin. A 20/0.3 pair balances the tail and
ceiling margins (104 and 121 mV at exactly 1.62 V at their worst corners).

With a plain capacitor on the clamp gate the phase margin fell to 30 to 45
degrees near 0.1 to 1 uA of clamp current. A series zero (about 21 kohm of
res_high_po with about 170 fF of MIM) raised the worst case of the sweep to 59
to 66 degrees.

A 200 fF capacitor from the clamp gate to X flattened the margin but slowed
settling to 6 to 7 ns and let X dip to 0.10 V. It was removed.

A standing current of a few microamperes still let X dip to 0.14 V on a read
of a 1. The standing current is now a replica cell (nfet_01v8 0.42/0.45, gate
on IDLE), so the clamp carries about I_on between reads and the handover to
the real cell is nearly seamless. IDLE must fall together with the wordline
(0.1 ns early gave 50 mV more dip at ss), so it is made by a replica wordline
driver in the row decoder.

On a read of a 0 the clamp is cut off when IDLE falls, and X rises 130 to 200 mV
above VCLAMP. The read at fs (``signoff sim`` of ``read``) shows X rising 140 mV
within 1.4 ns of IDLE's fall and then staying flat until WLEN falls, about
100 mV/ns, while the OTA can pull the clamp gate down by only about 23 mV/ns
(4 uA into about 170 fF). So the gate's slew does not lift X. The bitline charges
through the clamp, with its gate still where I_on put it, until the clamp's
gate-source voltage has fallen to cutoff, and the rise is the clamp's gate drive
at I_on. The slew only sets how fast X returns once the standing current is
back. A slower IDLE fall did not help, and a smaller standing current broke the
reads of a 1. The budget of 50 mV now holds on bits that read 1 (row ``x_dip``),
and the rise on bits that read 0 is recorded as ``x_rise_mv``.

The stability testbench's sweep found a pole below 100 Hz at ss with the cell
off, so the sweep starts at 1 Hz.

At sf the read of sixteen words ran past its time-out: Newton needed about ten
iterations a time point there against five at tt, and each iteration of the
2,000-transistor circuit costs about 12 ms with the default sparse solver. The
read testbench now selects KLU and gear integration, which cut the transient
time of a 60 ns stretch at sf from 34 s to 18 s with the same decisions.

Latch and offset testbench
--------------------------

The first input inverter of the latch (L = 1 um, lvt PMOS 0.42 um wide) could
not source the 20 uA of net current that the sense node carries during reset,
and SN fell to ground. The inverter is now an lvt PMOS of 1/0.5 with an NMOS of
0.42/0.5, which holds SN near its trip point (0.97 V at tt) against that current.

Sense nodes that read a 0 fell to ground while integrating and drove their
refmirror outputs into triode. Their channel charge pulled the shared mirror
gate down and cut the sink current of the other outputs by about 17% for 1 ns,
an offset of -4.3% at tt that depended on the other bits of the word. A source
follower (nfet_01v8 0.42/1 from VDD, gate on the inverter output) now keeps a
falling SN above 0.23 to 0.56 V until SAE, and the offset at tt moved to +0.3%
for about 4 uA more average current on a bit 0.

In the offset testbench the bracket check first passed silently, because in an
ngspice control block ``>`` inside ``let`` is output redirection and left the
compared vector undefined. The comparison now uses ``gt``.

Drawn sense core
----------------

The four pass gates of colmux4 have their channel width along the bitlines, so
each gate is only 0.73 um of diffusion across. They sit unfolded at a 1.2 um
column pitch, and the cell is 4.8 um wide against about 2.8 um for four bitlines
at the array's 0.69 um pitch. The array stays schematic, so the bitlines fan in
to the mux. Sharing the X diffusion between pairs of gates would bring the
width down once the array is drawn.

The first refmirror had its rails full width and 0.2 um apart, which coupled
(in its ``signoff extract`` netlist) 4.5 fF between IN and OUT0 and between neighbouring outputs, about an eighth of
a sense node's capacitance. The output rails now span only their own two halves
and are nested 0.5 um apart, which leaves 0.95 to 1.7 fF between neighbouring
outputs and 0.36 to 1.0 fF to IN. OUT0's rail is the longest, so it carries about
6.9 fF of wiring against 3.7 fF on OUT3. The same drawing first broke Magic's
li.5 at the tap contact and left a 0.045 um metal2 notch at a via. The local
interconnect was widened at the contact ends, and the strap from the gate line
moved onto a diode drain of the same net.

In the latch each generated PMOS carries its own n-well 0.31 um beyond its
diffusion, and a shared well that started higher left notches narrower than the
well rules. The shared well now starts 0.31 um below the PMOS row, and the VDD
tap ends were pulled in to keep 0.18 um from the well edge. The first extraction
coupled 2.1 fF between SN and SN_B. A quiet LRST_B track now runs between their
tracks, and the gate lines were narrowed in the channel, which brought it to
1.8 fF out of 4.2 fF of wiring on SN.

The latch's reset gate is of minimum size. In the latch's own testbench
(``benches/latch_delay.sp``), with the 10 uA of net current that a sense node
carries while LRST is high, SN sits 0.24 V off the inverter's trip
voltage at tt and 0.47 to 0.65 V off at ss, pushed in the direction of the
current. The offset testbench runs the read's own timing, so this is inside its
figure. On a decision to 0, the clamp M17 draws 34 to 42 uA against the feedback
pull-down while SAE is high, which is the 4 uA of average current on a bit 0
noted above.

The conveyor passed DRC and LVS as first drawn. Its copy error of Z against X
at I_on, with Z at 0.85 V, is +4.1% at ff and -2.8% at sf on the extraction
(``signoff run`` of ``signoff/conveyor.toml``), within 0.04% of the schematic
(``signoff sim`` of the same testbench with ``--schematic``), so the drawing adds almost nothing. The error
comes from the drain-voltage difference between the diode units and the outputs.

Back-to-back reads at long sense delays
---------------------------------------

With the wordline launched at rise 0 for every delay, ``make corners`` read the
sixteen words back to back at SAE_DLY = 7 on schematics with 4 bit errors at ss
and X 261 to 267 mV below VCLAMP on reads of a 1 at fs and ss (``signoff sim``
of the case ``back_to_back``). On a read of a 0 the clamp is cut off and the OTA
slews its gate down for the whole read, 35 ns at k = 7 against 12 ns at k = 2,
until the gate is near ground. WLEN fell 2.5 ns before the next rise 0, and the
returning standing current then discharged X to 254 mV below VCLAMP, because the
gate needed about 30 ns to climb back. The cell current of the next read of a 1
drained the bitline instead of reaching Z. Restoring the gate in 2.5 ns would
take about 54 uA of slew current in each of the five conveyors. The sequencer
now raises WLEN at rise k-2 (rise 0 for k of 1 and 2), so the analog path sees
the timing of k = 2 at every delay, and at the 25 MHz read cycle at least
27.5 ns pass between a wordline's fall and the next one's rise. The same case
on the extracted sense path then read without error, with X at most 30 mV below
VCLAMP and 1.45 ns of latch slack at ss. ROW and CSEL still change at rise 0, so
the new bitline is connected and held by the standing current before its
wordline rises.

Headroom rows on a drawn conveyor
---------------------------------

Once the conveyor is drawn, its devices are renumbered in the extraction, so the
stability testbench holds kit devices of the tail, the input on XS and the
clamp at the conveyor devices' own terminal voltages and reads their saturation
voltage. In a ``signoff sim`` run of the testbench at sf with both read on the
schematic, the replicas gave the devices' own figures to within 1e-15 V.

Two ways of finding the saturation voltage from node voltages and the
testbench's own currents alone were tried, each in ``signoff sim`` of a copy of
the testbench on schematics at the five locked corners, against the devices'
own figures. A diode-connected replica fed a constant current per square gives
a threshold and so an overdrive, but no current density is both as strict as
the model and within the rows: at 10 nA per square the tail margin at sf falls
from 104 to 12 mV, and at 30 nA per square the ceiling margin at fs rises from
121 to 173 mV. A sweep of the replica's drain for the knee where its current
falls a set fraction below the extrapolated saturation line finds nothing
consistent, because the long tail bends well into saturation and the short lvt
clamp has no straight saturation region (at 5% the tail's edge came out 180 mV
at ff against a saturation voltage of 147 mV, and the clamp gave no edge). The
replicas' saturation voltage is therefore kept.

X on reads of a 1 is judged from the selected wordline's 50% rise at its
driver, its earliest point, to SAE. Until 8508c55 the window opened only at
IDLE's fall, when the replica wordline's far end rises, which left out cells
near the driver while the standing current is still on. The read at the five
locked corners gave the same figures with both windows (``signoff sim`` of
``read``, worst 33.6 mV at fs).


Model settling constant
-----------------------

The first extraction of tau_cv took the conveyor's step with the clamp still
regulating (cell on, IDLE falling), which gave 0.84 ns at tt against 1.14 ns
for the read of a 0, whose clamp cuts off as X rises by about 150 mV. The model
would then have settled about 24% early. tau_cv now comes from the block run
``benches/model_conveyor.sp``, where IDLE drops the standing current with every
cell of the column off, which is the same large-signal turn-off. A second cut
fitted the lag without the residue that it still carries in the last 0.4 ns,
where the bench takes the final value, and missed by 5.2% at fs (3.61 against
3.81 ns). The fit now measures the lag exactly as the path is measured, and
the plain 63% time lies within 1 to 5% of the fitted constant at every corner,
so the turn-off is close to a single pole. These figures come from
``signoff sim`` runs of the model bench at tt and fs while it was written.
Because tau_cv is fitted to the block run's own settling, the row mainly tests
what the block run leaves out: the wordline and IDLE timing through the row
decoder and the replica, the real cell turning on behind its wordline, and the
loading of the whole path. The 63% time gives a second, unfitted constant.

Sense-node capacitance
----------------------

C_SN taken from the slopes of a read of a 1 and a read of a 0 together came
out at 64 and 71 fF at ss and sf. At the cold corners the latch reset leaves SN
0.40 to 0.45 V below its trip on a read of a 0, where the refmirror output
leaves saturation, so that slope measured the sink and not a capacitance.
These slopes come from ``signoff sim`` runs of the model bench at ss and sf
while it was written. C_SN is now taken from the read of a 1 alone (42 to 55 fF
over the five corners in ``make model``, ``doc/model.rst``), which is more than
the 35 fF of the plan because the latch input's Miller capacitance counts
while SN integrates.

Sequencer timing after routing
------------------------------

The first routed sequencer missed setup by 0.95 ns with the slow cold Liberty
(ss_n40C_1v60, 5% derate) in the ``flow`` testbench's command
(``python3 -m tatrom.flow_timing``) run by hand after the flow. Two causes were found. The falling-edge registers
(LRST's release toggle, WLEN's off toggle and DOUT) decoded the count and delay
within the half cycle after a rising edge, and the analog outputs had been given
1.5 ns from their clock edge, a figure taken from the plan's wordline timing
rather than from what each block needs. The falling-edge conditions are now
decoded one edge early into two rising-edge registers (``last_q`` and
``release_q``), so a half-cycle path holds only a flop. The output budgets now
follow the analog path: ROW, CSEL, WLEN and LRST get the half cycle, because
the read path settles 3.8 ns after its wordline at fs and 105 C, well before
LRST falls 7.5 ns after rise 0, and SAE gets 1.8 ns so that Q, 0.28 ns behind
it at ss, reaches the DOUT register before fall k.

DOUT was then the limit. In ``report_checks`` of an OpenROAD session on the
routed database (ss_n40C_1v60, the platform's RCX rules), its register loaded Q
through an enable multiplexer, which took 0.70 ns on top of a 0.47 ns setup, so Q had to
arrive 1.99 ns after rise k, against 1.64 ns for SAE alone. DOUT is now clocked
through a kit clock gate (an inverter and ``dlclkp_2``) that passes only fall k,
and the register takes Q straight on its D pin. The clock tree is built on CLK
alone with no insertion delay, because balancing the gate's four flops against
the main tree had pushed every register's clock 2.2 ns late. DOUT leaves about
2.0 ns after fall k with the slow cold Liberty, inside a 2.3 ns budget that keeps
0.2 ns of the access limit for the bench's clock edge, and Q keeps 0.96 ns of
setup slack against its 2.1 ns budget. The final figures are
those of the ``flow`` testbench, whose thinnest path is WLEN's fall from the
falling-edge toggle (0.05 ns at ss_n40C_1v60), an edge that the read path only
needs before the next read.
