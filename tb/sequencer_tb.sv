`timescale 1ns / 1ps

module sequencer_tb;

    localparam int HALVES = 4096;
    localparam real CLOCK_START = 10.0;

    logic       CLK;
    logic       RST_N;
    logic       READ;
    logic [5:0] ADDR;
    logic [2:0] SAE_DLY;
    logic [3:0] Q;
    logic [3:0] ROW;
    logic [3:0] CSEL;
    logic       WLEN;
    logic       SAE;
    logic       LRST;
    logic [3:0] DOUT;

    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .READ(READ), .ADDR(ADDR), .SAE_DLY(SAE_DLY), .Q(Q),
        .ROW(ROW), .CSEL(CSEL), .WLEN(WLEN), .SAE(SAE), .LRST(LRST), .DOUT(DOUT)
    );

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
    function automatic logic [3:0] word(input logic [5:0] address);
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

    // clock, unknown until reset has been applied
    initial begin
        CLK = 1'bx;
        #(CLOCK_START) CLK = 1'b0;
        forever #2.5 CLK = ~CLK;
    end

    // half-cycle index, even after a rising edge
    int half = -1;
    always @(CLK) if ($realtime > CLOCK_START) half++;

    // latch stand-in: the word is valid 0.5 ns after SAE if the address held
    // since LRST fell, and unknown while LRST holds the latches in reset
    logic       resolved = 1'b0;
    logic [5:0] sensed_address;
    wire  [5:0] selected_address = {ROW, column_index(CSEL)};

    always @(negedge LRST) sensed_address = selected_address;
    always @(posedge LRST) resolved = 1'b0;
    always @(posedge SAE) begin
        if (LRST === 1'b0) begin
            #0.5 resolved = (LRST === 1'b0);
        end
    end

    assign Q = (resolved && selected_address === sensed_address) ? word(sensed_address) : 4'bxxxx;

    // expected outputs in every half cycle
    logic       expected_wlen [HALVES];
    logic       expected_lrst [HALVES];
    logic       expected_sae  [HALVES];
    logic [3:0] expected_row  [HALVES];
    logic [3:0] expected_csel [HALVES];
    logic [3:0] expected_dout [HALVES];
    int         reads_expected = 0;

    task automatic expect_reset(input int from);
        for (int h = from; h < HALVES; h++) begin
            expected_wlen[h] = 1'b0;
            expected_lrst[h] = 1'b1;
            expected_sae[h]  = 1'b0;
            expected_row[h]  = 4'd0;
            expected_csel[h] = 4'b0001;
            expected_dout[h] = 4'd0;
        end
    endtask

    task automatic expect_read(input int start, input logic [5:0] address, input logic [2:0] delay);
        int k = (delay == 0) ? 1 : delay;
        int launch = (k > 2) ? k - 2 : 0;
        reads_expected++;
        for (int h = start; h < HALVES; h++) begin
            expected_wlen[h] = (h >= start + 2 * launch && h < start + 2 * k + 1);
            expected_lrst[h] = !(h >= start + 2 * k - 1 && h < start + 2 * k + 2);
            expected_sae[h]  = (h >= start + 2 * k && h < start + 2 * k + 2);
            expected_row[h]  = address[5:2];
            expected_csel[h] = 4'b0001 << address[1:0];
            if (h >= start + 2 * k + 1)
                expected_dout[h] = word(address);
        end
    endtask

    function automatic bit outputs_known();
        return !$isunknown({ROW, CSEL, WLEN, SAE, LRST, DOUT});
    endfunction

    // compare every half cycle, 2 ns after the edge
    bit checking = 0;
    int last_checked = -1;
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
            check(DOUT === expected_dout[half],
                  $sformatf("DOUT %h, expected %h in half %0d", DOUT, expected_dout[half], half));
            last_checked = half;
        end
    end

    // transitions, so that a glitch inside a half cycle is seen
    int wlen_edges = 0, lrst_edges = 0, sae_edges = 0;
    always @(WLEN) if (half >= 0) wlen_edges++;
    always @(LRST) if (half >= 0) lrst_edges++;
    always @(SAE) if (half >= 0) sae_edges++;

    int wlen_rises = 0;
    always @(posedge WLEN) if (half >= 0) wlen_rises++;

    function automatic int table_edges(input int which);
        int count = 0;
        for (int h = 1; h <= last_checked; h++) begin
            case (which)
                0: count += (expected_wlen[h] != expected_wlen[h - 1]);
                1: count += (expected_lrst[h] != expected_lrst[h - 1]);
                2: count += (expected_sae[h] != expected_sae[h - 1]);
            endcase
        end
        return count;
    endfunction

    // stimulus changes 1 ns after a falling edge, as in the analog benches
    task automatic after_fall();
        @(negedge CLK);
        #1;
    endtask

    task automatic issue_read(input logic [5:0] address, input logic [2:0] delay, input bit accepted);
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

    task automatic assert_reset_now();
        RST_N = 1'b0;
        #0.1;
        reset_seen = 1;
        if (!outputs_known())
            reset_unknowns++;
        check(outputs_known() && WLEN === 1'b0 && LRST === 1'b1 && SAE === 1'b0 &&
              ROW === 4'd0 && CSEL === 4'b0001 && DOUT === 4'd0,
              "outputs at asynchronous reset");
    endtask

    initial begin
        READ = 1'bx;
        ADDR = 6'bx;
        SAE_DLY = 3'bx;
        RST_N = 1'bx;

        // reset with every input unknown
        #1;
        assert_reset_now();
        expect_reset(0);
        checking = 1;
        idle(3);
        READ = 1'b0;
        ADDR = 6'd0;
        SAE_DLY = 3'd0;
        idle(2);
        RST_N = 1'b1;
        idle(2);

        // back to back at 25 MHz, every address once
        for (int set = 0; set < 4; set++) begin
            logic [2:0] delay;
            delay = (set == 0) ? 3'd0 : (set == 1) ? 3'd1 : (set == 2) ? 3'd6 : 3'd7;
            for (int j = 0; j < 16; j++) begin
                issue_read(6'(4 * j + ((j + set) % 4)), delay, 1);
                idle(6);
            end
        end
        idle(10);

        // read and delay requests while busy are ignored
        issue_read(6'd37, 3'd6, 1);
        issue_read(6'd12, 3'd2, 0);
        idle(1);
        issue_read(6'd50, 3'd1, 0);
        SAE_DLY = 3'd3;
        idle(6);

        // read held high at k = 1 chains a read every second clock
        after_fall();
        READ = 1'b1;
        ADDR = 6'd21;
        SAE_DLY = 3'd1;
        for (int n = 0; n < 4; n++) begin
            expect_read(half + 1, ADDR, 3'd1);
            after_fall();
            ADDR = ADDR + 6'd9;
            after_fall();
        end
        READ = 1'b0;
        idle(4);

        // asynchronous reset in the middle of a read
        issue_read(6'd63, 3'd4, 1);
        idle(3);
        @(posedge CLK);
        #2.2;
        assert_reset_now();
        expect_reset(half + 1);
        idle(2);
        RST_N = 1'b1;
        idle(2);
        issue_read(6'd42, 3'd2, 1);
        idle(8);

        checking = 0;
        #3;
        check(wlen_edges == table_edges(0), $sformatf("WLEN made %0d edges", wlen_edges));
        check(lrst_edges == table_edges(1), $sformatf("LRST made %0d edges", lrst_edges));
        check(sae_edges == table_edges(2), $sformatf("SAE made %0d edges", sae_edges));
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
