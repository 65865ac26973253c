`timescale 1ns / 1ps

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       READ,
    input  logic [5:0] ADDR,
    input  logic [2:0] SAE_DLY,
    input  logic [3:0] Q,
    output logic [3:0] ROW,
    output logic [3:0] CSEL,
    output logic       WLEN,
    output logic       SAE,
    output logic       LRST,
    output logic [3:0] DOUT
);

    logic       busy;
    logic [2:0] count;
    logic [2:0] delay;
    logic [3:0] row_q;
    logic [3:0] column_q;
    logic       sense_q;
    logic [3:0] data_q;

    // WLEN and LRST change on both clock edges. Each is the xor of a
    // rising-edge toggle and a falling-edge toggle, and only one of the two
    // moves at any edge, which keeps the output free of glitches.
    logic wordline_on, wordline_off;
    logic release_toggle, restore_toggle;

    logic       last;
    logic       start;
    logic [2:0] next_delay;
    logic       launch;

    // The falling-edge registers act on conditions that a rising-edge register
    // has already decoded from the next state, so their half-cycle paths hold
    // only a flop and a mux.
    logic       busy_next;
    logic [2:0] count_next;
    logic [2:0] delay_next;
    logic       last_q;
    logic       release_q;

    // The wordline rises two cycles ahead of SAE at every delay, so a long
    // delay does not leave a cut-off clamp loop 35 ns to drift before the next
    // read, with only 2.5 ns between WLEN's fall and the next rise 0.
    assign last       = last_q;
    assign start      = READ && (!busy || last);
    assign next_delay = (SAE_DLY == 3'd0) ? 3'd1 : SAE_DLY;
    assign launch     = start ? (next_delay <= 3'd2)
                              : (busy && !last && delay >= 3'd3 && count == delay - 3'd3);

    always_comb begin
        busy_next  = busy;
        count_next = count;
        delay_next = delay;
        if (start) begin
            busy_next  = 1'b1;
            count_next = 3'd0;
            delay_next = next_delay;
        end else if (last) begin
            busy_next = 1'b0;
        end else if (busy) begin
            count_next = count + 3'd1;
        end
    end

    // rising edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            busy           <= 1'b0;
            count          <= 3'd0;
            delay          <= 3'd1;
            row_q          <= 4'd0;
            column_q       <= 4'b0001;
            sense_q        <= 1'b0;
            last_q         <= 1'b0;
            release_q      <= 1'b0;
            wordline_on    <= 1'b0;
            restore_toggle <= 1'b0;
        end else begin
            sense_q   <= release_q;
            last_q    <= busy_next && (count_next == delay_next);
            release_q <= busy_next && (count_next == delay_next - 3'd1);

            if (last)
                restore_toggle <= ~restore_toggle;

            if (launch)
                wordline_on <= ~wordline_on;

            busy  <= busy_next;
            count <= count_next;
            delay <= delay_next;

            if (start) begin
                row_q    <= ADDR[5:2];
                column_q <= 4'b0001 << ADDR[1:0];
            end
        end
    end

    // falling edge
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            release_toggle <= 1'b0;
            wordline_off   <= 1'b0;
        end else begin
            if (release_q)
                release_toggle <= ~release_toggle;

            if (last_q)
                wordline_off <= ~wordline_off;
        end
    end

    // DOUT register, on a clock gate that passes only fall k. Q comes about
    // 2 ns after rise k at ss, and an enable mux ahead of a falling-edge flop
    // would cost 0.7 ns of the 2.5 ns before fall k. The gate is dlclkp_2,
    // since dlclkp_1's 0.22 ns edge into the four flops slowed DOUT at ss.
    logic clock_n;
    logic dout_clock;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkinv_2 dout_clock_inverter (.A(CLK), .Y(clock_n));
    sky130_fd_sc_hd__dlclkp_2 dout_clock_gate (.CLK(clock_n), .GATE(last_q), .GCLK(dout_clock));
`else
    logic gate_open;

    assign clock_n = ~CLK;

    always_latch begin
        if (!clock_n)
            gate_open = last_q;
    end

    assign dout_clock = clock_n & gate_open;
`endif

    always_ff @(posedge dout_clock or negedge RST_N) begin
        if (!RST_N)
            data_q <= 4'd0;
        else
            data_q <= Q;
    end

    logic wordline_enable;
    logic latch_reset;

    assign wordline_enable = wordline_on ^ wordline_off;
    assign latch_reset     = ~(release_toggle ^ restore_toggle);
    assign ROW             = row_q;
    assign DOUT            = data_q;

    // output drivers
`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_4 wlen_driver (.A(wordline_enable), .X(WLEN));
    sky130_fd_sc_hd__buf_2 sae_driver  (.A(sense_q), .X(SAE));
    sky130_fd_sc_hd__buf_2 lrst_driver (.A(latch_reset), .X(LRST));

    for (genvar column = 0; column < 4; column++) begin : csel_driver
        sky130_fd_sc_hd__buf_2 driver (.A(column_q[column]), .X(CSEL[column]));
    end
`else
    assign WLEN = wordline_enable;
    assign SAE  = sense_q;
    assign LRST = latch_reset;
    assign CSEL = column_q;
`endif

endmodule
