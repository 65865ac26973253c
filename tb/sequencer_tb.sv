`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int ROW_BITS = 4
);

    localparam int ADDRESS_BITS = ROW_BITS + 2;
    localparam int ROWS = 1 << ROW_BITS;
    localparam int WORDS = 1 << ADDRESS_BITS;

    // each row past 16 adds four reads of eight clocks to the first sweep
    localparam int HALVES = 4096 + 64 * (ROWS - 16);
    localparam real CLOCK_START = 10.0;

    logic                    CLK;
    logic                    RST_N;
    logic                    READ;
    logic [ADDRESS_BITS-1:0] ADDR;
    logic [2:0]              SAE_DLY;
    logic                    PD;
    logic                    FT;
    logic [3:0]              Q;
    logic [ROW_BITS-1:0]     ROW;
    logic [3:0]              CSEL;
    logic                    WLEN;
    logic                    SAE;
    logic                    LRST;
    logic                    WAKE;
    logic [3:0]              DOUT;

    // the routed netlist has no parameter, since the flow fixed its width
`ifdef GATE_NETLIST
    sequencer dut (
`else
    sequencer #(.ROW_BITS(ROW_BITS)) dut (
`endif
        .CLK(CLK), .RST_N(RST_N), .READ(READ), .ADDR(ADDR), .SAE_DLY(SAE_DLY), .PD(PD), .FT(FT),
        .Q(Q), .ROW(ROW), .CSEL(CSEL), .WLEN(WLEN), .SAE(SAE), .LRST(LRST), .WAKE(WAKE), .DOUT(DOUT)
    );

    int wake_clocks;

    initial begin
        if ($bits(dut.ADDR) != ADDRESS_BITS || $bits(dut.ROW) != ROW_BITS)
            $fatal(1, "sequencer_tb: the sequencer has %0d address bits, the bench %0d",
                   $bits(dut.ADDR), ADDRESS_BITS);
        if (!$value$plusargs("wake_clocks=%d", wake_clocks) || wake_clocks < 1)
            $fatal(1, "sequencer_tb: no +wake_clocks=N, the rtl's N_WAKE");
    end

    int passed = 0;
    int failed = 0;
    int reset_unknowns = 0;
    bit reset_seen = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    // rom contents
    function automatic logic [3:0] word(input logic [ADDRESS_BITS-1:0] address);
        return 4'(address * 11 + 5) ^ 4'(address >> 2);
    endfunction

    function automatic logic [1:0] column_index(input logic [3:0] select);
        case (select)
            4'b0001: return 2'd0;
            4'b0010: return 2'd1;
            4'b0100: return 2'd2;
            4'b1000: return 2'd3;
            default: return 2'bxx;
        endcase
    endfunction

    // clock, unknown until reset has been applied, and stopped while clock_run
    // is low
    bit clock_run = 1;

    initial begin
        CLK = 1'bx;
        #(CLOCK_START) CLK = 1'b0;
        forever #2.5 if (clock_run) CLK = ~CLK;
    end

    // half-cycle index, even after a rising edge
    int half = -1;
    always @(CLK) if ($realtime > CLOCK_START) half++;

    // latch stand-in: the word is valid 0.5 ns after SAE if the address held
    // since LRST fell, and unknown while LRST holds the latches in reset. Parked
    // in power-down, a latch holds some level, here 1010.
    logic                    resolved = 1'b0;
    logic [ADDRESS_BITS-1:0] sensed_address;
    wire  [ADDRESS_BITS-1:0] selected_address = {ROW, column_index(CSEL)};

    always @(negedge LRST) sensed_address = selected_address;
    always @(posedge LRST) resolved = 1'b0;
    always @(posedge SAE) begin
        if (LRST === 1'b0) begin
            #0.5 resolved = (LRST === 1'b0);
        end
    end

    assign Q = (PD === 1'b1) ? 4'b1010 :
               (resolved && selected_address === sensed_address) ? word(sensed_address) : 4'bxxxx;

    // expected outputs in every half cycle
    logic                expected_wlen [HALVES];
    logic                expected_lrst [HALVES];
    logic                expected_sae  [HALVES];
    logic [ROW_BITS-1:0] expected_row  [HALVES];
    logic [3:0]          expected_csel [HALVES];
    logic [3:0]          expected_dout [HALVES];
    logic                expected_wake [HALVES];
    int                  reads_expected = 0;

    task automatic expect_reset(input int from);
        for (int h = from; h < HALVES; h++) begin
            expected_wlen[h] = 1'b0;
            expected_lrst[h] = 1'b1;
            expected_sae[h]  = 1'b0;
            expected_row[h]  = '0;
            expected_csel[h] = 4'b0001;
            expected_dout[h] = 4'd0;
            expected_wake[h] = 1'b0;
        end
    endtask

    // with FT high DOUT shows the word from rise k instead of fall k
    task automatic expect_read(input int start, input logic [ADDRESS_BITS-1:0] address, input logic [2:0] delay);
        int k = (delay == 0) ? 1 : delay;
        int launch = (k > 2) ? k - 2 : 0;
        int shown = start + 2 * k + ((FT === 1'b1) ? 0 : 1);
        reads_expected++;
        for (int h = start; h < HALVES; h++) begin
            expected_wlen[h] = (h >= start + 2 * launch && h < start + 2 * k + 1);
            expected_lrst[h] = !(h >= start + 2 * k - 1 && h < start + 2 * k + 2);
            expected_sae[h]  = (h >= start + 2 * k && h < start + 2 * k + 2);
            expected_row[h]  = address[ADDRESS_BITS-1:2];
            expected_csel[h] = 4'b0001 << address[1:0];
            expected_wake[h] = 1'b0;
            if (h >= shown)
                expected_dout[h] = word(address);
        end
    endtask

    // power-down from half `from`: the wordline off, every latch parked with
    // LRST low and SAE high, the read state reset, and DOUT holding its word,
    // which a cut read leaves unspecified (an unknown expected value)
    task automatic expect_power_down(input int from, input bit cut);
        for (int h = from; h < HALVES; h++) begin
            expected_wlen[h] = 1'b0;
            expected_lrst[h] = 1'b0;
            expected_sae[h]  = 1'b1;
            expected_row[h]  = '0;
            expected_csel[h] = 4'b0001;
            if (cut)
                expected_dout[h] = 4'bxxxx;
            expected_wake[h] = 1'b1;
        end
    endtask

    // PD low from half `from`, whose first rising edge is `rise`: idle outputs,
    // WAKE until the synchroniser's two edges, the clock gate's edge and the
    // count have passed
    task automatic expect_wake(input int from, input int rise);
        for (int h = from; h < HALVES; h++) begin
            expected_wlen[h] = 1'b0;
            expected_lrst[h] = 1'b1;
            expected_sae[h]  = 1'b0;
            expected_row[h]  = '0;
            expected_csel[h] = 4'b0001;
            expected_wake[h] = (h < rise + 2 + 2 * wake_clocks);
        end
    endtask

    task automatic expect_dout(input int from, input logic [3:0] value);
        for (int h = from; h < HALVES; h++)
            expected_dout[h] = value;
    endtask

    // a bit at a time, since Icarus 12 gave an unknown for the concatenation
    // of these outputs while every bit was known
    function automatic bit outputs_known();
        logic [ROW_BITS+11:0] outputs;
        outputs = {ROW, CSEL, WLEN, SAE, LRST, WAKE, DOUT};
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    // compare every half cycle, 2 ns after the edge; an unknown expected DOUT
    // asks for a known word held since the previous half
    bit         checking = 0;
    int         last_checked = -1;
    logic [3:0] previous_dout;
    always @(CLK) begin
        if (checking && half >= 0) begin
            #2;
            if (!outputs_known())
                reset_unknowns++;
            check(WLEN === expected_wlen[half], $sformatf("WLEN %b in half %0d", WLEN, half));
            check(LRST === expected_lrst[half], $sformatf("LRST %b in half %0d", LRST, half));
            check(SAE === expected_sae[half], $sformatf("SAE %b in half %0d", SAE, half));
            check(ROW === expected_row[half], $sformatf("ROW %h in half %0d", ROW, half));
            check(CSEL === expected_csel[half], $sformatf("CSEL %b in half %0d", CSEL, half));
            check(WAKE === expected_wake[half], $sformatf("WAKE %b in half %0d", WAKE, half));
            if ($isunknown(expected_dout[half]))
                check(!$isunknown(DOUT) && (half == 0 || !$isunknown(expected_dout[half - 1]) ||
                                            DOUT === previous_dout),
                      $sformatf("DOUT %h not held in half %0d", DOUT, half));
            else
                check(DOUT === expected_dout[half],
                      $sformatf("DOUT %h, expected %h in half %0d", DOUT, expected_dout[half], half));
            previous_dout = DOUT;
            last_checked = half;
        end
    end

    // transitions, so that a glitch inside a half cycle is seen
    int wlen_edges = 0, lrst_edges = 0, sae_edges = 0, wake_edges = 0;
    always @(WLEN) if (half >= 0) wlen_edges++;
    always @(LRST) if (half >= 0) lrst_edges++;
    always @(SAE) if (half >= 0) sae_edges++;
    always @(WAKE) if (half >= 0) wake_edges++;

    // a PD pulse with the clock stopped parks LRST and SAE between two checks
    int unchecked_edges [4] = '{0, 0, 0, 0};

    int wlen_rises = 0;
    always @(posedge WLEN) if (half >= 0) wlen_rises++;

    function automatic int table_edges(input int which);
        int count = 0;
        for (int h = 1; h <= last_checked; h++) begin
            case (which)
                0: count += (expected_wlen[h] != expected_wlen[h - 1]);
                1: count += (expected_lrst[h] != expected_lrst[h - 1]);
                2: count += (expected_sae[h] != expected_sae[h - 1]);
                3: count += (expected_wake[h] != expected_wake[h - 1]);
            endcase
        end
        return count;
    endfunction

    // stimulus changes 1 ns after a falling edge, as in the analog benches
    task automatic after_fall();
        @(negedge CLK);
        #1;
    endtask

    task automatic issue_read(input logic [ADDRESS_BITS-1:0] address, input logic [2:0] delay, input bit accepted);
        after_fall();
        READ = 1'b1;
        ADDR = address;
        SAE_DLY = delay;
        if (accepted)
            expect_read(half + 1, address, delay);
        after_fall();
        READ = 1'b0;
        ADDR = ~address;
    endtask

    task automatic idle(input int clocks);
        repeat (clocks) after_fall();
    endtask

    // hold READ high from the fall ahead of rising half `first` through the
    // next rising edge: the first edge must ignore it and the second accept it
    task automatic read_at_wake_end(input int first, input logic [ADDRESS_BITS-1:0] address);
        while (half + 1 < first)
            after_fall();
        check(half + 1 == first, $sformatf("READ for half %0d set in half %0d", first, half));
        READ = 1'b1;
        ADDR = ~address;
        SAE_DLY = 3'd2;
        after_fall();
        ADDR = address;
        expect_read(half + 1, address, 3'd2);
        after_fall();
        READ = 1'b0;
        ADDR = ~address;
    endtask

    // RST_N low from 2.2 ns after the next rising edge for two clocks, then a
    // read at k = 2 and `after` idle clocks
    task automatic reset_then_read(input logic [ADDRESS_BITS-1:0] address, input int after);
        @(posedge CLK);
        #2.2;
        assert_reset_now();
        expect_reset(half + 1);
        idle(2);
        RST_N = 1'b1;
        idle(2);
        issue_read(address, 3'd2, 1);
        idle(after);
    endtask

    task automatic check_parked(input string what);
        check(WLEN === 1'b0 && LRST === 1'b0 && SAE === 1'b1 && WAKE === 1'b1 && !$isunknown(DOUT),
              $sformatf("outputs parked %s", what));
    endtask

    task automatic check_waking(input string what);
        check(WLEN === 1'b0 && LRST === 1'b1 && SAE === 1'b0 && WAKE === 1'b1 && !$isunknown(DOUT),
              $sformatf("outputs idle and waking %s", what));
    endtask

    task automatic assert_reset_now();
        RST_N = 1'b0;
        #0.1;
        reset_seen = 1;
        if (!outputs_known())
            reset_unknowns++;
        check(outputs_known() && WLEN === 1'b0 && LRST === 1'b1 && SAE === 1'b0 &&
              ROW === '0 && CSEL === 4'b0001 && DOUT === 4'd0,
              "outputs at asynchronous reset");
    endtask

    initial begin
        READ = 1'bx;
        ADDR = 'x;
        SAE_DLY = 3'bx;
        RST_N = 1'bx;
        PD = 1'b0;
        FT = 1'b0;

        // reset with every input unknown
        #1;
        assert_reset_now();
        expect_reset(0);
        checking = 1;
        idle(3);
        READ = 1'b0;
        ADDR = '0;
        SAE_DLY = 3'd0;
        idle(2);
        RST_N = 1'b1;
        idle(2);

        // back to back at 25 MHz, every address once
        for (int set = 0; set < 4; set++) begin
            logic [2:0] delay;
            delay = (set == 0) ? 3'd0 : (set == 1) ? 3'd1 : (set == 2) ? 3'd6 : 3'd7;
            for (int j = 0; j < ROWS; j++) begin
                issue_read(ADDRESS_BITS'(4 * j + ((j + set) % 4)), delay, 1);
                idle(6);
            end
        end
        idle(10);

        // back to back at SAE_DLY 0, 1, 6 and 7: each READ taken at rise k+1
        // of the read before, then one READ in the clock after the last read's
        // rise k+1, when the port's gate has shut the tree
        for (int set = 0; set < 4; set++) begin
            logic [2:0] delay;
            int k;
            delay = (set == 0) ? 3'd0 : (set == 1) ? 3'd1 : (set == 2) ? 3'd6 : 3'd7;
            k = (delay == 0) ? 1 : int'(delay);
            for (int j = 0; j < 4; j++) begin
                issue_read(ADDRESS_BITS'(WORDS / 4 * j + 5 * set + 2), delay, 1);
                idle(k - 1);
            end
            idle(1);
            issue_read(ADDRESS_BITS'(13 * set + 7), delay, 1);
            idle(k + 4);
        end

        // asynchronous reset while idle, with the tree stopped
        reset_then_read(ADDRESS_BITS'(27), 6);

        // read and delay requests while busy are ignored
        issue_read(ADDRESS_BITS'(37), 3'd6, 1);
        issue_read(ADDRESS_BITS'(12), 3'd2, 0);
        idle(1);
        issue_read(ADDRESS_BITS'(50), 3'd1, 0);
        SAE_DLY = 3'd3;
        idle(6);

        // read held high at k = 1 chains a read every second clock
        after_fall();
        READ = 1'b1;
        ADDR = ADDRESS_BITS'(21);
        SAE_DLY = 3'd1;
        for (int n = 0; n < 4; n++) begin
            expect_read(half + 1, ADDR, 3'd1);
            after_fall();
            ADDR = ADDR + ADDRESS_BITS'(9);
            after_fall();
        end
        READ = 1'b0;
        idle(4);

        // asynchronous reset in the middle of a read
        issue_read(ADDRESS_BITS'(WORDS - 1), 3'd4, 1);
        idle(3);
        reset_then_read(ADDRESS_BITS'(42), 8);

        // power-down from idle with the clock running; READ while PD is high
        // and through the count is ignored
        begin
            int rise;

            after_fall();
            PD = 1'b1;
            expect_power_down(half, 0);
            #1;
            check_parked("at PD from idle");
            idle(2);
            issue_read(ADDRESS_BITS'(9), 3'd2, 0);
            idle(2);
            PD = 1'b0;
            rise = half + 1;
            expect_wake(half, rise);
            #1;
            check_waking("at PD's fall");
            idle(3);
            issue_read(ADDRESS_BITS'(13), 3'd1, 0);
            read_at_wake_end(rise + 2 + 2 * wake_clocks, ADDRESS_BITS'(29));
            idle(6);
        end

        // PD in the middle of a read at k = 2, after LRST's fall: the read is
        // cut, and the word left in DOUT is held
        begin
            int rise;

            issue_read(ADDRESS_BITS'(44), 3'd2, 1);
            after_fall();
            PD = 1'b1;
            expect_power_down(half, 1);
            #1;
            check_parked("at PD mid-read");
            idle(4);
            PD = 1'b0;
            rise = half + 1;
            expect_wake(half, rise);
            read_at_wake_end(rise + 2 + 2 * wake_clocks, ADDRESS_BITS'(51));
            idle(6);
        end

        // a PD pulse wholly within a stopped clock still ends in the count,
        // so a READ at the first edges after the clock is back is ignored
        begin
            int rise;

            after_fall();
            clock_run = 0;
            #3;
            PD = 1'b1;
            #1;
            check_parked("at PD with the clock stopped");
            #4;
            PD = 1'b0;
            #1;
            check_waking("after PD with the clock stopped");
            unchecked_edges[1] += 2;
            unchecked_edges[2] += 2;
            rise = half + 1;
            expect_wake(half + 1, rise);
            READ = 1'b1;
            ADDR = ADDRESS_BITS'(3);
            SAE_DLY = 3'd1;
            #1;
            clock_run = 1;
            after_fall();
            READ = 1'b0;
            read_at_wake_end(rise + 2 + 2 * wake_clocks, ADDRESS_BITS'(60));
            idle(6);
        end

        // RST_N during power-down clears DOUT and leaves the count whole
        begin
            int rise;

            after_fall();
            PD = 1'b1;
            expect_power_down(half, 0);
            idle(1);
            RST_N = 1'b0;
            #0.1;
            check_parked("at RST_N in power-down");
            check(DOUT === 4'd0, "DOUT cleared by RST_N in power-down");
            expect_dout(half, 4'd0);
            idle(1);
            RST_N = 1'b1;
            idle(2);
            PD = 1'b0;
            rise = half + 1;
            expect_wake(half, rise);
            read_at_wake_end(rise + 2 + 2 * wake_clocks, ADDRESS_BITS'(18));
            idle(6);
        end

        // flow-through: DOUT follows Q from rise k and holds from fall k,
        // through SAE's fall, until the next read's rise k
        FT = 1'b1;
        for (int set = 0; set < 3; set++) begin
            logic [2:0] delay;
            delay = (set == 0) ? 3'd1 : (set == 1) ? 3'd2 : 3'd7;
            for (int j = 0; j < 8; j++) begin
                issue_read(ADDRESS_BITS'(WORDS / 8 * j + 3 * set + 1), delay, 1);
                idle(6);
            end
        end

        // PD in a flow-through read between rise k and fall k
        begin
            int rise;

            issue_read(ADDRESS_BITS'(38), 3'd1, 1);
            @(posedge CLK);
            #1;
            PD = 1'b1;
            expect_power_down(half, 1);
            idle(3);
            PD = 1'b0;
            rise = half + 1;
            expect_wake(half, rise);
            read_at_wake_end(rise + 2 + 2 * wake_clocks, ADDRESS_BITS'(7));
            idle(6);
        end
        FT = 1'b0;
        idle(2);
        issue_read(ADDRESS_BITS'(33), 3'd2, 1);
        idle(8);

        checking = 0;
        #3;
        check(wlen_edges == table_edges(0) + unchecked_edges[0],
              $sformatf("WLEN made %0d edges, the table %0d", wlen_edges, table_edges(0) + unchecked_edges[0]));
        check(lrst_edges == table_edges(1) + unchecked_edges[1],
              $sformatf("LRST made %0d edges, the table %0d", lrst_edges, table_edges(1) + unchecked_edges[1]));
        check(sae_edges == table_edges(2) + unchecked_edges[2],
              $sformatf("SAE made %0d edges, the table %0d", sae_edges, table_edges(2) + unchecked_edges[2]));
        check(wake_edges == table_edges(3) + unchecked_edges[3],
              $sformatf("WAKE made %0d edges, the table %0d", wake_edges, table_edges(3) + unchecked_edges[3]));
        check(wlen_rises == reads_expected,
              $sformatf("%0d wordline pulses for %0d reads", wlen_rises, reads_expected));
        check(reset_seen && reset_unknowns == 0, "outputs known after reset");

        $display("reads = %0d", reads_expected);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
