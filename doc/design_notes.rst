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

The reads at sf are the slowest. The flow-through read at SAE_DLY = 1 and sf
of ``make corners`` timed out at 30 minutes with eight runs on eight cores
(on 3604827). Its deck, run by hand as one ngspice process beside three other runs, took
1,765 s of CPU (29.4 minutes) with ``bypass=1`` and was stopped after more than
32 minutes without it, so the read bench's time-out is 45 minutes, and the
sign-off's cost stays to be cut by fewer time points (pending ``ci_time``).

Integration settings of the whole-circuit testbenches
-----------------------------------------------------

``bypass=1`` on the options line lets ngspice keep a device's last evaluation
while its terminal voltages move less than the tolerances. The clean tt read
and the fs read under ripple were run with it and without it, four ngspice
processes side by side on eight cores, each with the sign-off's start-up lines,
from the decks that the sign-off wrote in the CI run of 04a5937 (the circuits
of 7ba4e4b), with only the options line changed. CPU seconds are the user time
of ``/usr/bin/time``; the figures are ``read_post``'s on each run's waveforms.

.. list-table::
   :header-rows: 1

   * - Figure
     - clean tt, bypass off
     - clean tt, bypass on
     - fs under ripple, bypass off
     - fs under ripple, bypass on
   * - CPU seconds
     - 1352.71
     - 1123.55
     - 1669.45
     - 1375.53
   * - time points written
     - 9822
     - 9838
     - 12033
     - 12024
   * - bit_errors
     - 0
     - 0
     - 0
     - 0
   * - access_ns
     - 13.1377
     - 13.139
     - 13.2349
     - 13.2344
   * - dout_hold_ns
     - 0.561353
     - 0.558239
     - 0.623048
     - 0.62307
   * - idd_ma
     - 0.630526
     - 0.630431
     - 0.489214
     - 0.489169
   * - q_slack_ns
     - 1.66837
     - 1.66495
     - 1.48334
     - 1.48342
   * - x_dip_mv
     - 45.2522
     - 45.652
     - 48.5004
     - 48.864
   * - x_rise_mv
     - 153.748
     - 153.535
     - 179.983
     - 179.821
   * - ripple_phase_worst_ns
     - 1.25077
     - 1.25077
     - 1.25082
     - 1.25082
   * - standby_clocked_ua
     - nan
     - nan
     - nan
     - nan
   * - start_shift_ns
     - 0
     - 0
     - 220
     - 220

Bypass takes 17% of the CPU time of both runs and moves access by 1.3 ps at
most, the X dip by 0.40 mV and 0.36 mV, and the supply current by 0.02%, so the
read, supply-edge and wake testbenches run with it. The standby testbench runs
without it (section Power-down testbenches). ``dout_hold_ns`` was added to
``read_post`` after these runs and computed afterwards from their waveforms.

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

Power-down
----------

The first wake-up count, 16 clocks, was too short. In the read testbench's run
under ripple at tt (``signoff sim signoff/tatrom.toml read --corner tt --at
sae_count=2``) the first read after wake-up, a 0x0, came back as 0xF, and in the
``wake`` testbench at fs VBP was still settling 251 ns after PD's fall. WAKE
fell 87.5 ns after PD, while VBP still slewed down from VDD at about
15 mV/ns (the 10 uA bias discharging about 0.6 pF), and at ss VBP was 0.11 V
from its final value when the bypass opened, so the rest settled through the
filter transistor. The clamp gates followed 140 to 180 ns after PD's fall. The
count is now 40 clocks, and with the bypass held that long the ``wake``
testbench gives 118 to 149 ns at the five corners (ss slowest), so the first
accepted READ comes at least 200 ns after PD's fall, 34% beyond the slowest
wake-up.

The bias cell's wake bypass was first a PMOS alone. Near VBP's final value its
body at VDD (VSB about 1.1 V) raises its threshold, so VBP crept for about
40 ns more and settled to 1% only 208 ns after PD's fall at tt in a scratch
deck of the bias cell and five conveyors. An NMOS beside it makes the bypass a
transmission gate. At 2 um that NMOS's junction from VBP to VSS moved the
rejection at ff from 33.30 to 33.23 dB, so it is 1 um (33.26 dB). The return of
VBP is bounded by the bias current, since about 0.7 pF must swing 0.94 to
1.25 V on 10 uA, and the same scratch deck gave 83 to 105 ns to 1% with the
bypass on throughout. Wider switches gained little.

Minimum-length PMOS pull-ups that are off in power-down leaked about 0.46 uA
each at fs and 105 C, 0.93 uA for the bias cell's logic. The PD_B, RWL and
WAKE inverters of the bias cell and the decoder use L = 0.5 um, which brings the
bias cell to 43 pA in power-down.

The latch's source follower M17 was on while SAE was high. A PD taken during a
read of 0x0 parks SN at 0.2 V, a decision to 0, and M17 then fights the
pull-down, so the ``standby`` testbench gave 154.9 uA at tt (about 39 uA a
latch) against 0.062 uA after PD from idle. A series NMOS on SAE_B now cuts M17
off while SAE is high, and the same case gives 0.061 uA. In a latch block run
of a decision to 0 with SAE high for 10 ns of each 40 ns cycle, the average
current fell from 23.7 to 12.6 uA at tt, and the current while SAE is high from
44 uA to 1.5 nA. In the layout the new device shares M17's drain; first placed
0.25 um off, two generated contact columns came 60 nm apart and the merged mcon
broke rule ct.1_b, so it is centred on M17's contact column.

The standby current is 0.061 uA at tt with the clock stopped. It is 3.9 uA at
fs and 11.9 uA at ff, both at 105 C (``standby`` testbench, recorded outside
CI), where the subthreshold leakage of the array, the sequencer and the
conveyors sets it.

Row decoder in power-down
-------------------------

WLEN is gated by a NAND2 with PD_B and buffered inside the decoder. With the
first sizing (NAND 1.68/1.26, buffer 2.1/4.2) the far end of a wordline rose 23
to 56 ps later at ss and fs, because the two stages cost more than the
sequencer's buffer gained from its lighter load (about 115 ps). Both stages are
now skewed for the rising edge, and the far end rises no later than before at
every corner (scratch deck of the decoder from an ideal 200 ps edge, ss 686 to
629 ps, fs 465 to 464 ps). The fall is slower, 827 to 1139 ps at ss, and IDLE's
rise 1014 to 1353 ps, which costs nothing at the read cycle.

The wordline now rises earlier against the column select. The sequencer drives
WLEN, SAE and LRST from registers on the clock gate's own output, 0.35 ns ahead
of the tree that clocks ROW and CSEL, and WLEN drives one gate instead of 16.
In the read testbench's run under ripple at fs (``signoff sim
signoff/tatrom.toml read --corner ss,fs --at sae_count=2`` on 43b94a1), all four
X fall together 0.8 ns after rise 0 of a read of 0xA after 0x5, by up to 55 mV,
before either wordline reaches 0.8 V, when the column select changes. The X
budget is judged from the selected wordline's 50% rise at its driver, which now
comes before that dip has recovered, so ``x_dip_mv`` reads 48.5 mV at fs against
50 mV, where it read 33.0 mV before. No cell current causes it. In the sign-off
run of the CI run of f17f83d the worst is 49.3 mV at tt, and ``make corners``
read 52.2 mV at the slow and hot crossing (ss, 1.62 V, 105 C), a miss of the
crossing row with every bit correct. The mend is to launch ROW and CSEL from
the clock gate's own output together with WLEN, which moves the column switch
0.35 ns earlier, and it needs the flow and every read run again, so it is
listed as pending.

Sequencer in power-down
-----------------------

The stock two-level clock tree behind the port's clock gate put 0.91 ns of
latency on every output at ss, and the gate (0.38 ns) plus the tree (0.52 ns)
failed every output. Letting the gate drive all 35 sinks gave a 0.5 ns edge and
a slow clock-to-output. The RTL now places one clkbuf_16 behind the gate and the
flow builds no tree, and the registers of SAE, LRST and WLEN take the gate's own
output, 0.35 ns earlier.

DOUT's clock gate on that tree made DOUT leave 3.0 ns after fall k against
2.3 ns. It takes the port's CLK instead, 1.2 ns earlier, and its enable is held
low in power-down so DOUT does not move. Its input stage therefore toggles with
the clock in power-down. The ``read`` testbench's run under ripple at tt
(``signoff sim`` on fb1a84c) measured 8.5 uA with the clock running, against
the 20 uA budget.

SAE through or2_2 took 0.90 ns at ss, and a Q_N flop into a nand2 was slower
still (1.17 ns clock to Q_N). SAE is driven by nand2b_4 with PD inverted, as
fast as the former buf_2. CSEL0's register, reset to one on a dfbbp, took
1.25 ns from clock to output, so the bit is stored inverted on a dfrtp and
driven through inv_4. A multiplexer after ``last_q`` into the DOUT gate's enable
missed the gate's setup by 0.04 ns, so the enable has a register of its own.

Case analysis with FT low during the flow left the flow-through paths unrepaired
(-0.37 ns). Only the pin of the DOUT clock select takes a case value during the
flow, so both modes are repaired, and the timing testbench times each mode
alone. A variable set in the SDC overwrote the timing testbench's own on the
flow's second reading of the file, since the SDC is sourced at global scope, so
the two have different names. RST_N's removal check at the DOUT master latch
failed by 0.21 ns at ss, because RST_N is released 1 ns after a falling edge,
next to the latch's closing edge. While RST_N is low the read state keeps the
DOUT gate shut, so that path is false.

The DOUT latches meet setup by borrowing, and ``report_worst_slack`` then
returned exactly zero, which hid the real margins. The timing testbench leaves
out latch endpoints of exactly zero slack, and their borrowed time is checked at
DOUT itself.

The thinnest setup path after routing was READ into the wordline toggle
through the start logic, which also held the wake-up term, with 0.035 ns at
ss_n40C_1v60 against the 0.2 ns aimed for (section Gated clock tree for what
followed).

RST_N clears the wake-up state only while PD is low, which keeps WAKE known
after a reset from power-up and lets such a reset skip the wait. The cost is
that an RST_N held across PD's fall, or applied during the count, ends the
count early. RST_N applied while PD is high leaves it whole.

Icarus 12 returned unknown from ``$isunknown`` on the concatenation of every
output once WAKE had joined it, with every bit known, so the testbench checks
each bit.

Power-down testbenches
----------------------

The ``standby`` testbench raised PD 1 ns after fall 5, so that PD came while the
read case's sense nodes integrate. At ss LRST had not yet fallen 1 ns after the
edge, so the post-processor rejected the run in ``make corners`` and no
figure was recorded there. PD now rises 2 ns after fall 5, and the
post-processor checks that LRST fell in the 5 ns before PD's crossing and was
still low there, and that SAE was low, and the run at ss passes it.

With ``bypass=1`` on its options line, as in the read testbench, the standby
testbench gave 0.0865 uA after PD from idle and 0.0882 uA in the read case at
tt (``make corners`` on 3604827), against 0.061 uA before. The same tt deck run
by hand with bypass off gave 0.0612 and 0.0604 uA. Bypass keeps a device's last
evaluation while its terminal voltages move less than the tolerances, which
misstates leakage of this size, so the standby testbench runs without it.

The ``wake`` testbench held the whole macro with the sequencer's 200 MHz clock
running, so that clock set every time point of a run that only watches VBP and
the clamp gates settle. Stand-ins now replace the sequencer and the row decoder
and drive their outputs from sources with 200 ps edges as the real blocks do:
LRST low, SAE and WAKE high and RWL and IDLE low in power-down, each moving
after PD's fall, and WAKE falling at the rise N_WAKE clocks after the
synchroniser takes that fall. Every other block, load and wire load is the
macro's own, and a test ties the stand-ins' ports to the top level's and the
deck's count to the RTL's. At the five locked corners (``signoff sim
signoff/tatrom.toml wake`` on 4845241) the wake-up is 138.93 ns at tt,
149.14 ns at ss, 117.89 ns at ff, 138.52 ns at sf and 135.28 ns at fs, which
round to the whole-macro deck's 139, 149, 118, 139 and 135 ns in the CI run of
f17f83d, and the run at ss took 20 s of CPU.

Of the read testbench's five runs under ripple that start in power-down, only
the tt run keeps the window that measures standby with the clock running,
since that row is judged at tt alone. The deck sees no corner name, so it keeps
the window where the ripple is centred on 1.8 V, which among the locked corners
is tt alone. The other four take their operating point with PD high and
release PD 1 ns after fall 5, with the same wake-up count, the same ignored
READs (one while PD is high, one halfway through the count) and the same
sixteen words, so that they end 100 ns sooner (886 ns against 986 ns).

Gated clock tree
----------------

The sequencer alone, run with the clean tt read's stimulus (``scripts/
sequencer_current.py`` on the deck of that read), took 891 s of the whole
read's 1,124 s of CPU on the circuits of 04a5937, so its transistors, not the
analog blocks, set the cost of every time point, and its idle tree toggled
every clock between reads. The port's clock gate is now enabled by READ, by
the read in progress (busy, which carries the falling-edge toggles through
fall k+1) and by the wake-up count, as well as by the synchronised PD; RST_N
needs no edge, since every register that it clears is cleared
asynchronously.

ROW and CSEL now leave from a clock gate's own output with WLEN, 0.35 ns
ahead of the tree, so that the column switch settles while WLEN crosses the
decoder. Their eight registers on the same gate as SAE's, LRST's and WLEN's
raised that gate's latency from 0.18 to 0.52 ns and failed SAE's output delay
by 0.038 ns at ss_n40C_1v60, so they take a second gate with the same enable.

The routed sequencer's setup slack at ss_n40C_1v60 (``flow_timing``), one
flow run for each step:

- gate enable and early ROW and CSEL as first written: -0.415 ns. READ, which
  changes 1 ns after the falling edge, reached the release register five gates
  deep through an or4_1 of 1.35 ns, since synthesis knows no arrival times;
- every register that a read's start loads takes its next state from a mux2
  cell on ``start`` (READ and a state term), whose two arms are decoded ahead
  of it: -0.021 ns, now on the idle arm, whose compare waited on the count's
  adder;
- a down count of the clocks to the read's last in place of a count and a
  delay register, so that each decision compares the count before its step
  with a constant (three flops fewer): +0.004 ns, now at the DOUT slave
  latches, whose data came 0.004 ns ahead of their opening through the master
  latch (0.58 ns) and the mux2_4 of the FT select (0.64 ns);
- that select as two levels of nand2 cells: +0.072 ns at ss_n40C_1v60 in both
  DOUT modes and +0.011 ns at ss_100C_1v60, again at a slave latch's data
  ahead of its opening; SAE's output follows with 0.18 ns.

The locked setup and hold rows hold in both modes. The 0.2 ns aimed for is not
reached after these three attempts on the thinnest path (pending
``setup_slack_aim``): the worst endpoints are slave latches whose data arrives
just before they open. Later data would borrow and move the check to DOUT's
output delay, but the timing testbench counts a latch that meets without
borrowing at its own slack, as it did before. READ reaches the clock gate's latch with 0.59 ns of
setup at ss_n40C_1v60. The routed sequencer has 143 cells and 2,075
transistors against 172 and 2,381.

The clean tt read on the gated sequencer (``signoff sim signoff/tatrom.toml
read --corner tt --at ripple_pp=0`` on d86f418, beside four other runs), against
the same read with bypass on the circuits of 04a5937 (section Integration
settings of the whole-circuit testbenches):

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - gated tree, early ROW and CSEL
   * - time points written
     - 9838
     - 8163
   * - access_ns
     - 13.139
     - 13.1244
   * - x_dip_mv
     - 45.652
     - 34.0276
   * - idd_ma
     - 0.630431
     - 0.565169
   * - sequencer alone, average supply current (mA)
     - 0.168236
     - 0.102944
   * - sequencer alone, CPU seconds
     - 891.51
     - 569.42
   * - sequencer alone, time points written
     - 9743
     - 8083

The macro's supply current in continuous reads falls by 65 uA, all of it the
sequencer's (the rest of the macro draws 0.462 mA in both runs), so the
sequencer's share is 18% of the total. The X dip falls by 11.6 mV, because the
switch's dip of every X now ends before the wordline crosses half the supply.

The 35 mV aimed for the X dip is not reached everywhere: the CI run of
69999a2 read 37.7 mV at fs and 35.9 mV at ff (read 13, 0xF after 0x0), and
``make corners`` on the same commit read 39.2 mV at the slow and hot crossing
and 41.9 mV at ff_passive_high, each within the 50 mV rows. In that ss_hot
read X already sits 18 mV below VCLAMP before the wordline rises (the idle
replica's current through the loop's finite gain); the switch's dip (44 mV)
ends 0.35 ns before the wordline crosses half the supply, outside the window,
and the worst point, 39.2 mV, comes 0.17 ns after that crossing, as the cell
turns on. What remains is the clamp loop's own response, which no launch
time of ROW and CSEL moves (pending ``x_dip_aim``).
The k = 1 read at tt on the same commit read 0 bit errors with 8.13 ns of
access in 7,722 time points, against 9,527 in the CI run of 04a5937.
Standby with the clock running rose from 8.56 uA (CI run of 04a5937) to
9.81 uA (CI run of 69999a2), inside its 20 uA row; the second gate's clock
input is on the port's clock, which keeps running in power-down, and the split
of that current among the gates was not measured.


1-kbit macro
------------

The first sizing of the 1-kbit decoder failed at tt on its second address.
The sequencer launches ROW with WLEN, and WLEN's buffered copy rose 0.12 ns
after WLEN, before the old row's predecoded line had fallen, so row 0 came
back up to 1.83 V. The NAND3 pull-ups of the predecoders were made stronger,
the line inverter was skewed for its fall, and the first of WLEN's three
inverters was made small, so that WLEN's copy rises only after the deselect.
The old row's glitch is now 65 uV at tt. A first version of that small
inverter let WLEN's copy fall slowly, and its pull-down was widened.

The decoder testbench steps through all 64 addresses on the array's own
wordlines. With the print step of 0.1 ns as its largest step it took 480 to
630 CPU seconds a corner, two at a time. A largest step of 1 ns gave the same
figures on the first eight addresses at tt (0 wrong rows, 0.4958 against
0.4959 ns of delay) in 48 s of CPU against 64 s, of which about 33 s is
parsing, so the testbench runs with it.

The architecture estimated an eight-word read at 8 CPU minutes, from 1.5
times the 256-bit read's cost a time point. The read at ss, run by ``signoff
sim`` beside seven other runs, took 2,050 CPU seconds for 7,305 time points
(0 bit errors, 13.586 ns of access), and the read at fs 1,301 s for 6,780
points. No run of both sizes side by side was made, so the ratio of their
costs a time point is not known. The 1-kbit configuration therefore runs
outside ``make test`` (pending ``kbit_ci``).

Eight reads bring a ripple edge no nearer than 9.71 ns to any read's events
(``ripple_phase_worst_ns``), against 1.25 ns for the sixteen reads of the
256-bit testbench, so the 1-kbit reads do not cover the ripple's phase. The
supply edge sweep of ``make corners`` covers it for the 256-bit macro, whose
sense path is the same.

With 64 drains on the bitline the stability testbench's sweep of the cell
current found its lowest phase margin at 20 to 160 nA: 56.8 deg at tt,
53.8 deg at ff and 53.2 deg at fs, against 62.3, 58.9 and 58.4 deg with 16
drains (``make signoff-1k`` on 64729f0, and the CI run of 69999a2). The
phase margin row is set at the cell's on-current, where the margin is
104 deg or more at both sizes, and no row judges the sweep's low end.
