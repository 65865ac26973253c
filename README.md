# Tatrom

Tatrom is a 256-bit mask-ROM macro for SKY130 that holds 64 words of 4 bits,
such as the calibration and lens-shading tables of an image sensor. It reads at
a 25 MHz cycle from a 200 MHz clock while the 1.8 V supply carries 100 mV of
ripple. Each selected bitline is held at 0.3 V by a regulated-cascode current
conveyor, and the cell current is copied into a high-impedance sense node. There
it is compared with half the current of a reference cell, and a current-mode
latch resolves the difference. The bitline never swings, so the decision depends
on a current ratio and not on a precharged voltage. Between frames PD puts the
macro into power-down, where it draws leakage only, and FT selects a
flow-through output that gives the word about half a cycle earlier.

## Block diagram

```
 CLK RST_N READ ADDR[5:0] SAE_DLY[2:0] PD FT                VCLAMP   IBIAS
        |                                                      |        |
 +------v------+ ROW[3:0], WLEN, +-------------+ WL[15:0]    +--v--------v--+
 |  sequencer  | PD              | row_decoder |-------+     |     bias     |<- PD, WAKE
 | (kit cells) |---------------->| + replica   |--IDLE-|--+  +------+-------+
 |             |                 +-------------+  RWL  |  |         | VBP, VCLAMP
 |             |                              +--------v--|---------|---------+
 |             | CSEL[3:0]                    |  rom_array 16 x 16 + reference |
 |             |-----------+                  +----+---------------------+----+
 |             |           |                   BL[15:0]                 RBL
 |             |           +----------> 4 x colmux4                colmux4
 |             |                             | X[3:0]                  | RX
 |             |                        4 x conveyor <-- IDLE      conveyor
 |             |                             | SN[3:0]                 | RZ
 |             |                             |<---- I_ref / 2 --- refmirror
 |             | SAE, LRST              4 x latch
 |             |<----------------------------+ Q[3:0]
 +------+------+
        | DOUT[3:0]
```

| Block | Form | Function |
|---|---|---|
| `sequencer` | SystemVerilog, placed and routed on sky130_fd_sc_hd by the kit's stock OpenROAD flow | Registers the address, runs WLEN, LRST and SAE, holds DOUT in a master and a slave latch on a clock gate (a register at fall k, or open from rise k with FT high), synchronises PD, gates the clock at the port and counts the wake-up (WAKE) |
| `row_decoder` | SPICE | Two 2-to-4 static predecoders, 16 `wl_driver` units, a replica wordline that makes IDLE, and the power-down gates on WLEN, IDLE and the reference wordline RWL |
| `wl_driver` | xschem | NAND3 of the predecoded lines and WLEN into three tapered inverters |
| `rom_array` | SPICE typed from `data/image.hex` | 16 x 16 nfet_01v8 cells (0.42/0.45) and a reference column whose cell sits on RWL, with bitline and wordline R and C of a logic-rule cell pitch |
| `colmux4` | xschem, drawn | Four nfet_01v8 pass gates, bit b on column 4b + ADDR[1:0] |
| `conveyor` | xschem, drawn | PMOS-input 5-transistor OTA driving an nfet_01v8_lvt clamp, pfet_01v8_lvt mirror to the sense node, standing current while IDLE is high |
| `refmirror` | xschem, drawn | NMOS diode of two units and four single-unit outputs, each sinking I_ref/2 |
| `latch` | xschem, drawn | Auto-zeroed inverter that holds SN at its trip voltage while LRST is high, regenerating at SAE; its source follower is cut off while SAE is high |
| `bias` | xschem | PMOS diode for the 10 uA bias, MIM decoupling of VCLAMP and VBP, switches that pull VBP to VDD and open the bias path in power-down, and a bypass of the filter transistor during wake-up |

The leaf schematics were first typed out by short throwaway scripts, not drawn
in the editor, and are kept and edited as xschem schematics from here on. Those
of the four drawn blocks and `bias` have since been redrawn with wires, supplies
at top and bottom and signal from left to right, while `wl_driver` still carries
a pin label on every terminal. The array, the sequencer's SPICE subcircuit and the
read stimulus are written in the build by committed scripts. The sequencer's
subcircuit comes from the routed netlist of the flow (`flow/`, `scripts/flow.sh`),
with its clock tree, inserted buffers and the extracted capacitance of each net.

The real-number model in `model/` describes one read path with the equations of
the design: the cell current once the wordline passes 50%, the conveyor's
first-order copy of it with the standing current that IDLE switches, the sense
node integrating the difference with half the reference current, and the latch
taking its sign. `model/tatrom_macro.sv` puts four such paths, the image and the
sequencer's RTL together for whole reads. Its parameters come from block runs of
the transistors at the same corner, made by `tatrom/model.py`.

colmux4, conveyor, refmirror and latch are drawn by one Magic Tcl script each in
`layout/`, which places the kit's own devices with Magic's device generators
and wires them at explicit coordinates. Every testbench of `signoff/tatrom.toml`
simulates their extracted netlists (capacitance only), and each block has a
configuration of its own in `signoff/` that runs DRC (KLayout deck and Magic),
LVS (netgen), the extraction and one row on the block alone.

A read starts at the rising clock edge that samples READ high while the
sequencer is idle. With k = SAE_DLY (0 is taken as 1), ADDR is registered and
ROW and CSEL change at rising edge 0, WLEN rises at rising edge k-2 (edge 0 for
k of 1 and 2), LRST falls at the falling edge k-1, SAE rises at rising edge k,
and DOUT registers Q and WLEN falls at the falling edge k, so a read takes k + 1
clock cycles. Raising the wordline two cycles ahead of SAE gives the sense path
the same timing at every delay.

PD, an asynchronous level, acts at once on the analog side: the decoder holds
every wordline, IDLE and RWL low, the bias cell pulls VBP to VDD and opens its
path to IBIAS, and the sequencer drives LRST low and SAE high, so each latch is
parked regenerated. PD also sets the two synchroniser flops, which close the
clock gate at the CLK port and reset the read state. With PD low that gate
opens only for a READ, a read in progress and the wake-up count, so the
sequencer's clock tree stands still between reads. After PD's synchronised
fall WAKE stays high for N_WAKE = 40 clocks, while a switch bypasses the bias
cell's filter transistor, and READ is first taken at the edge after. With FT high
the DOUT latch is open from rise k to fall k, so DOUT follows Q as the sense
latches resolve. With PD and FT low the macro reads exactly as above.

After power-up, hold PD high until RST_N has risen, then lower it, so that the
sequencer counts N_WAKE clocks, with the filter transistor bypassed, before it
takes READ; PD holds VBP at VDD through the ramp, so the count starts from the
power-down state of the `wake` testbench (no testbench runs the sequence from a
supply ramp). A reset with PD low skips the wake-up count, so that a reset from
power-up never waits, but a fast supply ramp leaves VBP near VDD, where the OTA
tails are starved until it settles, and a read made at once can return a wrong
word.

## Results

Every figure below is from the `signoff run` of `make test` in the clean-clone
CI run of commit 69999a2 on 8 cores (3340 s, 331 CPU minutes for the whole CI
run with its build and tests, every configuration SIGNOFF PASS, 23 of 23 rows
of `signoff/tatrom.toml`, the five planted faults caught). A sign-off run of
a2443e3, whose circuits, testbenches, model and flow are those of this commit
(`signoff run -j 5 signoff/tatrom.toml`, SIGNOFF PASS in 49 minutes, the
datasheet's record), gave the same figure in every row. In the
read, standby, wake, offset, psrr, stability and model testbenches colmux4,
conveyor, refmirror and latch are simulated from their extracted layouts
(capacitance), the sequencer from its routed netlist with the extracted
capacitance of each net, and bias, the wordline driver, the row decoder and the
array are schematics with junction areas and estimated wire loads. The sign-off
command words such a row "met on the schematic" because some blocks of the run
are schematics. The five reads under ripple at SAE_DLY = 2 start in power-down
with the clock running, so their rows also cover the wake-up. The tt one holds
PD high for a ripple period of standby before the wake-up; the other four
release PD 1 ns after fall 5, with the same wake-up count and the same words.
The `wake` testbench holds every analog block of the macro, with stand-ins for
the sequencer and the row decoder that drive their outputs as in power-down
and after PD's fall, and WAKE falling N_WAKE clocks after the synchroniser
takes PD's fall.

The sequencer's sky130_fd_sc_hd cells are simulated from the kit's SPICE
netlists, which carry no junction areas and no wiring inside the cell, so the
supply currents and the sequencer's delays in the whole-circuit testbenches
below leave out the cells' own capacitance (the flow's timing rows use the
kit's Liberty). The read decks of a sign-off run of a2443e3 (`signoff run -j 5`,
the datasheet's record) were run again by hand, outside `make test`, with each
of those cells replaced by Magic's extraction of the kit's layout (capacitance
and junction areas). At tt they gave 21.26 uA with the clock running in
power-down against 9.81 uA, above the 20 uA row (pending
`standby_clocked_cells`), 0.640 mA in continuous reads on the clean supply
against 0.565 mA, and access under ripple of 13.43 ns against 13.16 ns. At ss
under ripple they gave 14.05 ns of access against 13.57 ns, 0.70 ns of latch
slack against 1.15 ns, and 7.71 ns of flow-through access at SAE_DLY = 1
against 6.99 ns (row at most 8 ns). Every word was read right in those runs.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| Access time, sense enable at 10 ns, under ripple | at most 15 ns | 13.57 ns | ss | extracted sense path, routed sequencer | met |
| Sixteen words read under ripple | 0 bit errors | 0 | every corner | extracted sense path, routed sequencer | met |
| Sixteen words read on a clean supply | 0 bit errors | 0 | tt | extracted sense path, routed sequencer | met |
| Supply current in continuous reads | at most 1.2 mA | 0.565 mA | tt | extracted sense path, routed sequencer | met (0.640 mA with the cells' extracted layouts) |
| Rejection from VDD to the clamped bitline at 10 MHz | at least 14 dB | 33.3 dB | ff | extracted sense path, 16 drains on the bitline | met |
| Clamp phase margin at I_on, full bitline | at least 55 deg | 104.6 deg | ff | extracted sense path, 16 drains on the bitline | met |
| Sense offset, \|mean\| + 3 sigma of 30 samples | at most 0.25 of I_on | 0.091 | ss | extracted sense path | met |
| Model settling against transistors | within 15% | 0.85% | sf | model against the extracted sense path | met |
| Sequencer bench around the model, failed checks | 0 | 0 | Icarus, parameters at tt | RTL and model | met |
| Sequencer reset test, unknown outputs | 0 | 0 | Icarus | RTL | met |
| Setup slack after routing, 5% derate | at least 0 ns | 0.011 ns | ss_100C_1v60 | routed, extracted RC | met |
| Hold slack after routing, 5% derate | at least 0 ns | 0.066 ns | ss_n40C_1v60 | routed, extracted RC | met |
| Router violations | 0 | 0 |  | routed | met |
| Rejection, stretch | at least 26 dB | 33.3 dB | ff | extracted sense path | met |
| Access with sense enable at 5 ns, stretch | at most 8 ns | 8.56 ns | ss | extracted sense path, routed sequencer | unmet (8.01 ns at the best corner) |
| Sixteen words with sense enable at 5 ns, stretch | 0 bit errors | 0 | every corner | extracted sense path, routed sequencer | met |
| Latch output valid ahead of the DOUT edge (own row) | at least 0 ns | 1.15 ns | ss | extracted sense path, routed sequencer | met |
| X below VCLAMP on bits that read 1, wordline rise to SAE (own row) | at most 50 mV | 37.7 mV | fs | extracted sense path, routed sequencer | met |
| OTA tail headroom above VDSAT (own row) | at least 40 mV | 105 mV | sf | extracted conveyor | met |
| Clamp gate below the OTA ceiling (own row) | at least 40 mV | 103 mV | fs | extracted conveyor | met |
| Clamp VDS above VDSAT (own row) | at least 100 mV | 202 mV | sf | extracted conveyor | met |
| Standby current, PD high, clock stopped (own row) | at most 2 uA | 0.061 uA | tt | extracted sense path, routed sequencer | met |
| Standby current, PD high, clock at 200 MHz (own row) | at most 20 uA | 9.81 uA | tt | extracted sense path, routed sequencer | met on the kit's cell netlists; unmet with the cells' extracted layouts (21.26 uA) |
| Wake-up, PD's fall to VBP and every clamp gate within 1% (own row) | at most 246 ns | 149 ns | ss | extracted sense path, stand-ins for the sequencer and decoder | met |
| Flow-through access at SAE_DLY = 1, under ripple (own row) | at most 8 ns | 6.99 ns | ss | extracted sense path, routed sequencer | met |
| Flow-through, sixteen words at SAE_DLY = 1 (own row) | 0 bit errors | 0 | ss | extracted sense path, routed sequencer | met |

The read testbench centres the ripple on 1.67, 1.8 and 1.93 V, while the psrr
and stability testbenches hold the supply at the corner's own limit (1.62 V at
ss, sf and fs, 1.98 V at ff), where the headroom budgets are set, on a bitline
with all sixteen drains coded. The headroom rows take each device's saturation
voltage from a kit device of the same size that the testbench holds at the
conveyor device's own terminal voltages, because the extraction renumbers the
conveyor's devices. On bits that read 0 the clamp is cut off and X rises above
VCLAMP (`x_rise_mv`, recorded only).

The model bench compares the real-number model with the transistors on the
settling of a read of a 0 from the idle state, at every corner, with parameters
from block runs at the same corner (`doc/model.rst`). The logic bench reads
every word of the image back to back at SAE_DLY = 0, 1, 6 and 7 with READ and
ADDR changing while busy and RST_N falling mid-read, 256 reads in all, on the
model with parameters from its own block runs at tt. The flow testbench times
the routed sequencer with the slow cold, slow hot and fast Liberty and counts
the router's violations.

The sequencer's clock tree now runs only for a READ, a read in progress and
the wake-up count, and ROW and CSEL leave with WLEN from an early clock gate
(design notes, "Gated clock tree"). On the clean tt read this took the supply
current from 0.630 to 0.565 mA (the sequencer's own share from 0.168 to
0.103 mA, from runs of the sequencer alone with the same stimulus), the X dip
from 45.7 to 34.0 mV and the time points by 17%. Access at ss is
13.57 ns. The setup slack is 0.072 ns at
ss_n40C_1v60 in both DOUT modes (0.011 ns at ss_100C_1v60), against
the 0.2 ns aimed for; its worst endpoints are DOUT slave latches whose data
arrives just before they open. DOUT holds its word for 0.415 ns after
fall k at ff, and 0.377 ns after rise k in flow-through
(`doc/datasheet.rst`, "Output hold").

The standby current is at most 0.061 uA at tt with the clock stopped, after PD
from idle and after PD in the middle of a read of 0x0, and 9.81 uA
with the clock running on the kit's cell netlists. The difference is the
switching of what the port's clock still reaches in power-down, the
synchroniser and the input of the DOUT clock gate by design; the current was
not measured per cell. N_WAKE is 40 clocks
(200 ns), 34% beyond the slowest wake-up of the `wake` testbench.

The planted faults were each caught: the conveyor mirror in standard-threshold
PMOS (schematic and layout alike) by the clamp headroom row (-208 mV at sf); a
conveyor mirror output unit drawn at 5 um instead of 6 um (schematic and layout
alike), which moves the model's copy gain A_cv by 8%, by the conveyor's copy
error row in `signoff/conveyor.toml`; a refmirror output half wired to the diode
in the layout by LVS; a row register left out of reset by the reset test
(14 unknown outputs); and the reference cell's gate left on VDD by
the standby row (178 uA at tt).

Cost of the sign-off: CI of f7bf9c2 in a clean clone on 8 cores, with nothing else running on the machine, passed in 1968 s (32.8 minutes), with every configuration SIGNOFF PASS; the whole run used 185 CPU minutes (user and system time of `/usr/bin/time`, the build and pytest included, which were not timed apart), and the sign-off's spec check took 1434 s of its own wall time. CI of 2157821 (the same circuits) in a clean clone pinned to two cores (`taskset -c 0,1 bash .ci/run`) passed in 9759 s (163 minutes); the whole run used 309 CPU minutes, of which the 256-bit sign-off's runs took 299 (the two cores' busy time from its start to its end), while the other six cores ran the 1-kbit work, its sign-off and `make corners`, which share the memory bus. The 8-core run keeps to the budget of 35 minutes; the 2-core run misses its 110 minutes, and neither shows the sign-off within its 150 CPU minutes (pending `ci_time`).

Outside the sign-off run, `make corners` (`doc/corners.rst`) ran on the
circuits of f17f83d, with its cases started as separate concurrent commands.
At six crossings every read was correct, with access up to 13.60 ns (ss with
low passives) and phase margins from 104 deg. Back-to-back reads at
SAE_DLY = 7 at fs and ss were correct with X up to 30.0 mV.

Its other cases ran again on the gated sequencer (8d5b2e8), each into a
record of its own that names its command and commit. The crossing reads at
the slow and hot crossing and at ff_passive_high read every word with access of
13.45 and 13.01 ns and X 39.2 and 41.9 mV below VCLAMP, inside the 50 mV
crossing row (`doc/corners_crossing_reads.rst`). The supply edge sweep, 120 reads at fs and ss with a 100 mV edge stepped through the window, read every bit correctly, with access up to 13.58 ns (ss) and X up to 49.2 mV (fs, a falling edge 1 ns after rise 0), inside its 50 mV row, against 45.1 mV on the circuits before the gated tree (`doc/corners_edge_sweep.rst`). Flow-through at
SAE_DLY = 1 read every word at tt, ff, sf and fs, with access up to 6.78 ns
(sf), so with the sign-off run's ss it is at most 6.99 ns at every
locked corner (`doc/corners_flow_through.rst`). Standby with the clock stopped
was 0.061 uA at tt, 0.067 uA at ss, 0.030 uA at sf, 3.75 uA at fs and 11.6 uA
at ff, both of the last at 105 C, where the budget, set at tt, does not apply
(`doc/corners_standby.rst`). `make mismatch` (`doc/mismatch.rst`) gave
|mean| + 3 sigma of 0.070 at tt and 0.093 at ss over 200 samples; the sense
path's blocks are unchanged since.

Open items are listed, with their reasons, in `signoff/pending`.

## The 1-kbit macro

`tatrom_1k` holds 256 words of 4 bits in 64 x 16 cells, typed from
`data/image_1k.hex`, with ADDR[7:0] in place of ADDR[5:0] and every other pin
of the 256-bit macro. ADDR[7:2] selects the row and ADDR[1:0] the column
group. Its leaf cells are the same files at both sizes. The row decoder
(`spice/row_decoder_1k.spice`) holds two 3-to-8 predecoders and 64
`wl_driver` units. WLEN passes the 256-bit decoder's own first gate, so the
sequencer's port sees the same load, and then three inverters into the 64
drivers and the replica. One reference column of 64 cells, whose one coded
cell sits on RWL, serves the four outputs through the same refmirror. The
sequencer's RTL takes its row width as a parameter, and the flow routes it
once for each size (151 cells at 1 kbit, 143 at 256 bits). The macro has
4,451 transistors against 2,841.

Its testbenches are those of the 256-bit macro on the 1-kbit netlists:
`tatrom/deck_1k.py` rewrites each 256-bit deck with the 1-kbit netlists and
instances in the build, and each `benches/*_1k.sp` includes its rewrite. The
read testbench reads eight words that cover all sixteen predecoded lines,
every column group and the four patterns, under ripple from the settled
power-down state. A decoder testbench of its own steps through all 64
addresses on the array's wordlines.

The 1-kbit configuration, `signoff/tatrom_1k.toml`, is run by
`make signoff-1k` and not by `make test`, because its runs cost five times
its budget and would take CI past the landing's limit (pending `kbit_ci`).
Its run on 64729f0 (`signoff run -j 4` on six cores, beside the 2-core CI run
and `make corners`) took 52.6 minutes and 131 CPU minutes against the 25 of
its budget, and ended SIGNOFF PASS, with every row met and both planted
faults caught:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Eight words read under ripple | 0 bit errors | 0 | ss, fs |
| Access time, sense enable at 10 ns, under ripple | at most 15 ns | 13.59 ns | ss |
| Latch output valid ahead of the DOUT edge | at least 0 ns | 1.07 ns | ss |
| X below VCLAMP on bits that read 1 | at most 50 mV | 32.9 mV | fs |
| Addresses that raise a wrong wordline or miss their own | 0 | 0 | every corner |
| WLEN at 50% to the selected wordline's far end at 50% | at most 2.5 ns | 0.76 ns | ss |
| Rejection from VDD to the clamped bitline at 10 MHz, 64 drains | at least 14 dB | 33.3 dB | ff |
| Clamp phase margin at I_on, 64 drains | at least 55 deg | 104.4 deg | ff |
| OTA tail, OTA ceiling and clamp headroom | at least 40, 40, 100 mV | 105, 103, 202 mV | sf, fs, sf |
| Standby current, PD high, clock stopped | at most 2 uA | 0.106 uA | tt |
| Setup and hold slack of the routed 1-kbit sequencer, 5% derate | at least 0 ns | 0.0002 and 0.067 ns | ss_100C_1v60, ss_n40C_1v60 |
| Router violations, and failed checks of the sequencer's bench at 64 rows | 0 | 0 and 0 | |

Access is 13.585 ns at ss and 13.233 ns at fs, 0.015 and 0.013 ns longer than
the 256-bit macro's in the CI run of 69999a2. The supply current over those
reads is 0.560 and 0.455 mA, against 0.541 and 0.427 mA. The wake-up count is
the same N_WAKE, and both reads start in power-down. The planted faults are
two outputs of the low 3-to-8 predecoder swapped, caught by the decoder row
(16 wrong addresses at every corner), and the sequencer's row register left at
four bits, caught by the logic row (11,291 failed checks on the RTL).
`make read SIZE=1k ADDR=5` read 0x0 at tt with 13.140 ns of access.
`make corners` read the eight words at tt, ff and sf on 64729f0 with 0 bit
errors and 13.17, 13.01 and 13.50 ns of access, within 0.03 ns of the
256-bit macro's at the same corners (`doc/corners_kbit_reads.rst`).
`make pattern SIZE=1k` has not been run. The setup slack at ss_100C_1v60 is
0.0002 ns, at a DOUT slave latch as at 256 bits.

## Layout

| Block | Area | Placement and matching | Row on the block alone | Worst figure |
|---|---|---|---|---|
| `colmux4` | 43.8 um2 | Four unfolded W = 4 gates at a 1.2 um pitch, SEL and X on metal2 rails | Drop at 60 uA, at most 30 mV | 22.4 mV (fs) |
| `conveyor` | 626.4 um2 | Input pair as halves ABBA, mirror as dummy, M7, M9, M10, M8, dummy in one well, clamp of four fingers beside the mirror, poly resistor and MIM beside the OTA | Copy error of Z against X at I_on, within 5% | +4.07% (ff) |
| `refmirror` | 370.9 um2 | d A B C D M M M M D C B A d, every finger W = 2, each output's halves symmetric about the diode | Worst output against I_IN/2, within 5% | -0.33% (ss) |
| `latch` | 67.0 um2 | PMOS and NMOS rows with shared diffusion, reset gate and input inverter either side of SN, the source follower's series device on its drain | SAE at 50% to Q at full swing, at most 1.0 ns | 0.49 ns (ss) |

The figures are from `signoff run` of each block's configuration on its
extracted netlist, in the CI run of f17f83d. The pictures, drawn by `scripts/layout_png.py` from the
built GDS (`make layout-png`), show diffusion, poly, local interconnect and the
metals:

![colmux4](doc/layout_colmux4.png) ![conveyor](doc/layout_conveyor.png)
![refmirror](doc/layout_refmirror.png) ![latch](doc/layout_latch.png)

## Use

    make read ADDR=5          # reads one word at transistor level (CORNER=tt TEMP=27 by default)
    make read SIZE=1k ADDR=5  # the same on the 1-kbit macro (ADDR up to 255)
    make signoff-1k           # the 1-kbit configuration, which make test leaves out
    make test                 # builds everything from source, runs the tests and the sign-off
    make layout               # draws the four blocks into build/layout/*.gds
    make layout-png           # draws the layout pictures in doc/
    make corners              # crossings, back-to-back reads and the supply edge sweep, into doc/corners.rst
    make mismatch             # 200 offset samples at tt and ss, into doc/mismatch.rst
    make pattern              # every word of the image at tt and fs 105 C, into doc/pattern.rst
    make pattern SIZE=1k      # every word of the 1-kbit image, into doc/pattern_1k.rst
    make model                # the model bench at every corner, into doc/model.rst
    make lvs                  # LVS of the four drawn blocks through the sign-off command's extraction
    make pex                  # their extracted netlists in build/pex/, with device and capacitor counts
    make datasheet            # curves and tables of doc/datasheet.rst from the last signoff run's record

`make read` reads the word at ADDR after a word that differs from it in every
bit, and prints the word and its access time from the clock edge. It simulates
colmux4, conveyor, refmirror and latch from the sign-off command's extractions
in `build/pex`, as the sign-off run does, and names the netlist of each block.

`make test` netlists the xschem cells, types the array from the image and the
fully coded array of the load testbenches, runs the kit's stock OpenROAD flow on
the sequencer (about two minutes) and writes the SPICE subcircuit from its
routed netlist, draws the four layouts, runs the Python tests and the Icarus
testbenches, and then runs `signoff run` on each configuration in `signoff/`.
Yosys also synthesises the sequencer on its own for a gate-level Icarus run.

`make pattern` reads all 64 words in runs of at most sixteen, each word after a
read of its complement, at tt and at fs 105 C, and records every word's value
and access. `make model` runs the model bench at the five locked corners.
`make datasheet` needs the record of a whole `signoff run signoff/tatrom.toml`
in `build/signoff/tatrom`. It runs the wake-up, supply rejection and sense
enable sweeps itself, and `DATASHEET_FLAGS=--reuse` keeps those already in
`build/datasheet`.

`make corners` and `make mismatch` run outside the sign-off run, through
`signoff sim`, and take about an hour each on a few cores. `make corners` runs
the read, wordline, psrr, stability and offset testbenches at the crossings of
the specification's ranges (`corners/crossings.toml`), back-to-back reads at
SAE_DLY = 7 at fs and ss, and one 100 mV supply edge of each polarity stepped in
0.5 ns through the window of a read of 0xF after 0x0 and of 0x0 after 0xF. Both
write their records in `doc/`, failures included, and name the commands that
made them.

## Tools

The project needs ngspice, xschem, Yosys, Icarus Verilog, Magic, netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME`, Python 3 with numpy
and pytest (and matplotlib for `make mismatch` and `make datasheet`),
the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command
that judges the benches against the locked limits in
`signoff/tatrom.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `corners/` | Crossing corners and sweep testbench rows for `make corners` |
| `spice/` | Row decoder and top level |
| `rtl/`, `tb/` | Sequencer, its Icarus testbench and the logic bench around the model |
| `model/` | Real-number model of a read path and of the whole macro |
| `flow/` | OpenROAD flow settings and constraints of the sequencer |
| `benches/` | ngspice testbenches |
| `data/` | ROM image and the read testbench's address order |
| `tatrom/` | Python: image rules, stimulus, waveform measurements, model parameters, flow timing |
| `scripts/` | Array and SPICE writers, synthesis, flow, single-word read, sweeps, pattern, model record, datasheet, layout pictures |
| `signoff/` | Sign-off configurations, locked limits, pending list |
| `doc/` | Datasheet, design review table, design notes, sweep and model records, pictures |
