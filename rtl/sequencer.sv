`timescale 1ns / 1ps

module sequencer #(
    parameter int ROW_BITS = 4
) (
    input  logic                CLK,
    input  logic                RST_N,
    input  logic                READ,
    input  logic [ROW_BITS+1:0] ADDR,
    input  logic [2:0]          SAE_DLY,
    input  logic                PD,
    input  logic                FT,
    input  logic [3:0]          Q,
    output logic [ROW_BITS-1:0] ROW,
    output logic [3:0]          CSEL,
    output logic                WLEN,
    output logic                SAE,
    output logic                LRST,
    output logic                WAKE,
    output logic [3:0]          DOUT
);

    localparam int N_WAKE = 40;
    localparam int WAKE_BITS = $clog2(N_WAKE);

    // power-down synchroniser, on the port's clock. PD sets both flops at once
    // and RST_N leaves them alone, so even a pulse taken with the clock stopped
    // ends in a fall synchronised to CLK.
    logic pd_meta;
    logic pd_sync;

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // clock gate at the port, ahead of the tree, so that nothing past it
    // toggles in power-down. The tree is one clkbuf_16 placed here, and the
    // flow builds none: two levels of tree behind the gate cost 0.5 ns at ss,
    // and the gate alone gave its 35 sinks a 0.5 ns edge. The registers that
    // drive SAE, LRST, WLEN, ROW and CSEL take the gate's own output
    // (early_clock), 0.35 ns ahead of the buffer's at ss; their inputs come
    // from the later clock or from the ports, so the skew only helps their
    // hold. ROW and CSEL take a gate of their own with the same enable: their
    // eight sinks on early_clock put 0.34 ns on SAE's path at ss.
    //
    // The tree runs only while something needs it: a READ at the next edge, a
    // read in progress (busy carries the toggles through fall k+1) or the
    // wake-up count. An idle tree draws about 104 uA at tt and sets every time
    // point of a whole-macro run. RST_N needs no edge, since every register it
    // clears is cleared asynchronously.
    logic clock_enable;
    logic early_clock;
    logic gated_clock;
    logic select_clock;
    logic busy;
    logic waking;

    assign clock_enable = !pd_sync && (READ || busy || waking);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_4  clock_gate (.CLK(CLK), .GATE(clock_enable), .GCLK(early_clock));
    sky130_fd_sc_hd__clkbuf_16 clock_root (.A(early_clock), .X(gated_clock));
    sky130_fd_sc_hd__dlclkp_2  select_gate (.CLK(CLK), .GATE(clock_enable), .GCLK(select_clock));
`else
    logic clock_open;

    always_latch begin
        if (!CLK)
            clock_open = clock_enable;
    end

    assign early_clock  = CLK & clock_open;
    assign gated_clock  = early_clock;
    assign select_clock = early_clock;
`endif

    // the synchronised power-down resets the read state, so that a read cut
    // by PD leaves the sequencer idle once the clock is back
    logic run_n;

    assign run_n = RST_N && !pd_sync;

    // wake-up count. PD sets it and only the synchronised fall starts it. RST_N
    // clears it only while PD is low, so that a reset from power-up never waits
    // and a reset during power-down leaves the count whole.
    logic [WAKE_BITS-1:0] wake_count;
    logic                 wake_clear;
    logic                 wake_reset;

    assign wake_clear = !RST_N && !PD;
    assign wake_reset = wake_clear || pd_sync;

    always_ff @(posedge gated_clock or posedge wake_clear or posedge pd_sync) begin
        if (wake_clear)
            waking <= 1'b0;
        else if (pd_sync)
            waking <= 1'b1;
        else if (waking && wake_count == WAKE_BITS'(N_WAKE - 1))
            waking <= 1'b0;
    end

    always_ff @(posedge gated_clock or posedge wake_reset) begin
        if (wake_reset)
            wake_count <= '0;
        else if (waking)
            wake_count <= wake_count + 1'b1;
    end

    logic [2:0] remaining;    // clocks to the read's last, SAE_DLY at the start
    logic [ROW_BITS-1:0] row_q;
    logic [3:0] column_q;     // bit 0 inverted, so that reset is all zeros
    logic [3:0] column_select;
    logic       sense_q;

    // WLEN and LRST change on both clock edges. Each is the xor of a
    // rising-edge toggle and a falling-edge toggle, and only one of the two
    // moves at any edge, which keeps the output free of glitches.
    logic wordline_on, wordline_off;
    logic release_toggle, restore_toggle;

    logic       last;
    logic       ready;
    logic       start;
    logic [2:0] next_delay;

    // The falling-edge registers act on conditions that a rising-edge register
    // has already decoded from the next state, so their half-cycle paths hold
    // only a flop and a mux.
    logic       last_q;
    logic       release_q;
    logic       dout_gate;

    assign last       = last_q;
    assign ready      = !waking && (!busy || last);
    assign next_delay = (SAE_DLY == 3'd0) ? 3'd1 : SAE_DLY;

    // READ, ADDR and SAE_DLY change 1 ns after the falling edge, the latest of
    // the inputs, so every register that a read's start loads takes its next
    // state from a mux on start whose two arms are decoded ahead of it: READ
    // passes the start gate and the mux only. Synthesis knows no arrival times,
    // and left to itself it put READ five gates deep (0.4 ns short at ss).
    //
    // The idle arm: a read in progress counts down, and ends at its last
    // clock. Each decision compares the count before its step with a
    // constant, so no adder lies ahead of the compare.
    logic       advance;
    logic [2:0] remaining_step;
    logic       last_idle;
    logic       release_idle;
    logic       launch_idle;

    // The wordline rises two cycles ahead of SAE at every delay, so a long
    // delay does not leave a cut-off clamp loop 35 ns to drift before the next
    // read, with only 2.5 ns between WLEN's fall and the next rise 0.
    assign advance        = busy && !last;
    assign remaining_step = advance ? remaining - 3'd1 : remaining;
    assign last_idle      = advance && (remaining == 3'd1);
    assign release_idle   = advance && (remaining == 3'd2);
    assign launch_idle    = advance && (remaining == 3'd3);

    // The start arm: count 0 of a read of next_delay clocks, which is never 0,
    // so the new read cannot be at its last clock yet.
    logic release_start;
    logic launch_start;

    assign release_start = (next_delay == 3'd1);
    assign launch_start  = (next_delay <= 3'd2);

    // the registers whose two arms both vary: remaining, release_q, dout_gate
    // (which opens on fall k, or on rise k with FT high), ROW, CSEL and WLEN's
    // rising toggle
    localparam int SELECTED = ROW_BITS + 10;
    logic [SELECTED-1:0] selected_idle;
    logic [SELECTED-1:0] selected_start;
    logic [SELECTED-1:0] selected_next;

    assign selected_idle  = {remaining_step, release_idle, FT ? release_idle : last_idle,
                             row_q, column_q, wordline_on ^ launch_idle};
    assign selected_start = {next_delay, release_start, FT && release_start,
                             ADDR[ROW_BITS+1:2], (4'b0001 << ADDR[1:0]) ^ 4'b0001, wordline_on ^ launch_start};

`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2_4 start_gate (.A(READ), .B(ready), .X(start));

    for (genvar bit_index = 0; bit_index < SELECTED; bit_index++) begin : start_select
        sky130_fd_sc_hd__mux2_1 select (.A0(selected_idle[bit_index]), .A1(selected_start[bit_index]),
                                        .S(start), .X(selected_next[bit_index]));
    end
`else
    assign start         = READ && ready;
    assign selected_next = start ? selected_start : selected_idle;
`endif

    // rising edge
    always_ff @(posedge gated_clock or negedge run_n) begin
        if (!run_n) begin
            busy      <= 1'b0;
            remaining <= 3'd0;
            last_q    <= 1'b0;
            release_q <= 1'b0;
            dout_gate <= 1'b0;
        end else begin
            // a dout_gate register of its own, since a mux after last_q missed
            // the DOUT clock gate's setup at ss
            busy                              <= start || advance;
            last_q                            <= !start && last_idle;
            {remaining, release_q, dout_gate} <= selected_next[SELECTED-1:SELECTED-5];
        end
    end

    // output toggles, sense, row and column, on early clocks. ROW and CSEL
    // leave with WLEN, so the column switch settles while WLEN crosses the
    // decoder and the wordline rises on a settled bitline; from the later
    // clock, the switch's 0.3 ns dip of every X fell inside the X window.
    always_ff @(posedge early_clock or negedge run_n) begin
        if (!run_n) begin
            wordline_on    <= 1'b0;
            restore_toggle <= 1'b0;
            sense_q        <= 1'b0;
        end else begin
            if (last)
                restore_toggle <= ~restore_toggle;

            wordline_on <= selected_next[0];
            sense_q     <= release_q;
        end
    end

    always_ff @(posedge select_clock or negedge run_n) begin
        if (!run_n) begin
            row_q    <= '0;
            column_q <= 4'b0000;
        end else begin
            {row_q, column_q} <= selected_next[ROW_BITS+4:1];
        end
    end

    // falling edge
    always_ff @(negedge early_clock or negedge run_n) begin
        if (!run_n) begin
            release_toggle <= 1'b0;
            wordline_off   <= 1'b0;
        end else begin
            if (release_q)
                release_toggle <= ~release_toggle;

            if (last_q)
                wordline_off <= ~wordline_off;
        end
    end

    // DOUT storage, a master and a slave latch per bit on a clock gate of its
    // own. Q comes about 2 ns after rise k at ss, and an enable mux ahead of a
    // falling-edge flop would cost 0.7 ns of the 2.5 ns before fall k. With FT
    // low the gate passes the low phase from fall k, so the pair acts as a
    // register at fall k. With FT high it passes the high phase from rise k and
    // the slave takes Q itself, so DOUT follows Q from rise k and holds from fall
    // k, half a cycle before SAE's fall clears Q. FT only turns the gate's clock
    // inverter into a buffer and selects the slave's input, which the
    // registered path does not pass.
    //
    // The gate takes the port's clock, not the tree's, because the port gate
    // and the tree would put 1.2 ns on DOUT at ss. Its enable comes from the
    // read state, which power-down resets, so DOUT stands still in power-down.
    logic       dout_source;
    logic       dout_clock;
    logic [3:0] master_q;
    logic [3:0] slave_d;

`ifndef SYNTHESIS
    assign slave_d = FT ? Q : master_q;
`endif

`ifdef SYNTHESIS
    sky130_fd_sc_hd__xnor2_1  dout_clock_select (.A(CLK), .B(FT), .Y(dout_source));
    sky130_fd_sc_hd__dlclkp_2 dout_clock_gate (.CLK(dout_source), .GATE(dout_gate), .GCLK(dout_clock));

    // the slave's input select as two levels of nand2, since a mux2 took
    // 0.64 ns at ss between the master and the slave; FT is static, so its
    // inverter is off every path
    logic ft_n;

    sky130_fd_sc_hd__inv_1 ft_inverter (.A(FT), .Y(ft_n));

    for (genvar index = 0; index < 4; index++) begin : dout_latch
        logic through_n;
        logic held_n;

        sky130_fd_sc_hd__nand2_1 through (.A(FT), .B(Q[index]), .Y(through_n));
        sky130_fd_sc_hd__nand2_1 held (.A(ft_n), .B(master_q[index]), .Y(held_n));
        sky130_fd_sc_hd__nand2_2 select (.A(through_n), .B(held_n), .Y(slave_d[index]));
        sky130_fd_sc_hd__dlrtn_1 master (.D(Q[index]), .GATE_N(dout_clock), .RESET_B(RST_N), .Q(master_q[index]));
        sky130_fd_sc_hd__dlrtp_1 slave (.D(slave_d[index]), .GATE(dout_clock), .RESET_B(RST_N), .Q(DOUT[index]));
    end
`else
    logic dout_open;

    assign dout_source = ~(CLK ^ FT);

    always_latch begin
        if (!dout_source)
            dout_open = dout_gate;
    end

    assign dout_clock = dout_source & dout_open;

    always_latch begin
        if (!RST_N)
            master_q = 4'd0;
        else if (!dout_clock)
            master_q = Q;
    end

    always_latch begin
        if (!RST_N)
            DOUT = 4'd0;
        else if (dout_clock)
            DOUT = slave_d;
    end
`endif

    logic latch_reset;

    assign latch_reset = ~(release_toggle ^ restore_toggle);
    assign ROW           = row_q;
    assign column_select = column_q ^ 4'b0001;

    // output drivers. PD parks each latch regenerated (LRST low, SAE high)
    // through the driver cells themselves, and WLEN is gated in the decoder,
    // so no timed output gains a stage. SAE's nand2b is as fast as the buffer
    // it replaced, where an or2 took 0.9 ns at ss.
`ifdef SYNTHESIS
    logic pd_n;

    sky130_fd_sc_hd__clkinv_1 pd_inverter (.A(PD), .Y(pd_n));
    sky130_fd_sc_hd__xor2_2  wlen_driver (.A(wordline_on), .B(wordline_off), .X(WLEN));
    sky130_fd_sc_hd__nand2b_4 sae_driver (.A_N(sense_q), .B(pd_n), .Y(SAE));
    sky130_fd_sc_hd__and2b_4 lrst_driver (.A_N(PD), .B(latch_reset), .X(LRST));
    sky130_fd_sc_hd__buf_2   wake_driver (.A(waking), .X(WAKE));

    // a register that resets to one would be dfbbp, 0.35 ns slower at ss than
    // dfrtp, so bit 0 is kept inverted and its driver is an inverter
    sky130_fd_sc_hd__inv_4 csel_driver_0 (.A(column_q[0]), .Y(CSEL[0]));

    for (genvar column = 1; column < 4; column++) begin : csel_driver
        sky130_fd_sc_hd__buf_4 driver (.A(column_q[column]), .X(CSEL[column]));
    end
`else
    assign WLEN = wordline_on ^ wordline_off;
    assign SAE  = sense_q | PD;
    assign LRST = latch_reset & ~PD;
    assign WAKE = waking;
    assign CSEL = column_select;
`endif

endmodule
