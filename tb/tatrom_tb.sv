`timescale 1ns / 1ps

module tatrom_tb;

    localparam real CLOCK_START = 10.0;
    localparam int  READ_CLOCKS = 8;
    localparam int  RESET_READ  = 40;

    logic       CLK;
    logic       RST_N;
    logic       READ;
    logic [5:0] ADDR;
    logic [2:0] SAE_DLY;
    logic       PD;
    logic       FT;
    logic [3:0] DOUT;

    tatrom_macro dut (
        .CLK(CLK), .RST_N(RST_N), .READ(READ), .ADDR(ADDR), .SAE_DLY(SAE_DLY), .PD(PD), .FT(FT),
        .DOUT(DOUT)
    );

    int wake_clocks;

    initial begin
        if (!$value$plusargs("wake_clocks=%d", wake_clocks) || wake_clocks < 1)
            $fatal(1, "tatrom_tb: no +wake_clocks=N, the rtl's N_WAKE");
    end

    int failures = 0;
    int reads = 0;
    int words_checked = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    // reference words, read from the image on their own
    logic [3:0] reference [64];

    initial begin
        string path;
        string line;
        int    file;
        int    count;
        int    word;

        if (!$value$plusargs("image=%s", path))
            $fatal(1, "tatrom_tb: no +image=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tatrom_tb: cannot open %s", path);
        count = 0;
        while ($fgets(line, file) != 0) begin
            if (line.len() > 0 && line[0] != "#" && line[0] != "\n") begin
                if ($sscanf(line, "%h", word) != 1 || count > 63)
                    $fatal(1, "tatrom_tb: %s: unreadable line %s", path, line);
                reference[count] = 4'(word);
                count++;
            end
        end
        $fclose(file);
        if (count != 64)
            $fatal(1, "tatrom_tb: %s holds %0d words", path, count);
    end

    // 200 MHz clock, stopped while clock_run is low
    bit clock_run = 1;

    initial begin
        CLK = 1'b0;
        #(CLOCK_START);
        forever #2.5 if (clock_run) CLK = ~CLK;
    end

    // sense enable pulses, one for every read that is not cut by reset or PD;
    // the latches are parked by SAE in power-down, which is no read
    int sense_pulses = 0;
    always @(posedge dut.sense_enable) if (PD === 1'b0) sense_pulses++;

    // no read may meet the bias while it wakes
    always @(posedge dut.sense_enable)
        if (PD === 1'b0 && dut.wake !== 1'b0)
            fail("sense enable while the bias wakes");

    // unknown levels on DOUT, at any time outside a flow-through read
    bit flow_window = 0;
    always @(DOUT)
        if ($isunknown(DOUT) && !flow_window && $realtime > CLOCK_START) begin
            unknown_outputs++;
            fail($sformatf("DOUT %b", DOUT));
        end

    // DOUT holds the last word until the next read's fall k
    logic [3:0] expected = 4'd0;

    task automatic after_fall();
        @(negedge CLK);
        #1;
    endtask

    // two checking lanes taking reads in turn, since at k = 7 a read's last check
    // falls after the next read has been issued
    int         issued = 0;
    logic [5:0] checked_address [2];
    int         checked_k [2];
    logic [3:0] held [2];

    task automatic check_read(input logic [5:0] address, input int k);
        int turn = (issued + 1) % 2;

        held[turn] = expected;
        expected = reference[address];
        checked_address[turn] = address;
        checked_k[turn] = k;
        issued++;
    endtask

    for (genvar lane = 0; lane < 2; lane++) begin : checking
        int pulses;

        // registered DOUT holds the last word until fall k; flow-through DOUT
        // holds it until rise k and shows the new word by fall k
        always @(issued) if (issued % 2 == lane) begin
            @(posedge CLK);
            pulses = sense_pulses;
            if (FT === 1'b1) begin
                #(5.0 * checked_k[lane] - 0.3);
                if (DOUT !== held[lane])
                    fail($sformatf("DOUT %b before rise k, read of %0d held %b",
                                   DOUT, checked_address[lane], held[lane]));
                flow_window = 1;
                #2.8;
                flow_window = 0;
                if (DOUT !== reference[checked_address[lane]])
                    fail($sformatf("flow-through read of %0d at k = %0d gave %b at fall k, image %b",
                                   checked_address[lane], checked_k[lane], DOUT,
                                   reference[checked_address[lane]]));
            end else begin
                #(5.0 * checked_k[lane] + 2.5 - 0.3);
                if (DOUT !== held[lane])
                    fail($sformatf("DOUT %b before its edge, read of %0d held %b",
                                   DOUT, checked_address[lane], held[lane]));
            end
            #1.8;
            words_checked++;
            if ($isunknown(DOUT))
                unknown_outputs++;
            if (DOUT !== reference[checked_address[lane]])
                fail($sformatf("read of %0d at k = %0d gave %b, image %b", checked_address[lane],
                               checked_k[lane], DOUT, reference[checked_address[lane]]));
            if (sense_pulses - pulses != 1)
                fail($sformatf("read of %0d made %0d sense pulses",
                               checked_address[lane], sense_pulses - pulses));
        end
    end

    // one read at 25 MHz: READ for one clock, then ADDR changing every clock
    // while busy, and on request a second READ while busy, which must be ignored
    task automatic read_word(input logic [5:0] address, input logic [2:0] delay, input bit busy_read);
        int k = (delay == 3'd0) ? 1 : delay;
        int busy_edge = 1 + (address % k);

        after_fall();
        READ = 1'b1;
        ADDR = address;
        SAE_DLY = delay;
        reads++;
        check_read(address, k);
        for (int step = 1; step < READ_CLOCKS; step++) begin
            after_fall();
            READ = busy_read && (step == busy_edge);
            ADDR = address ^ 6'(step * 21 + 1);
            if (READ)
                SAE_DLY = ~delay;
        end
    endtask

    // RST_N falls mid-read: DOUT clears at once and the next read is whole
    task automatic read_cut_by_reset(input logic [5:0] address, input logic [2:0] delay);
        after_fall();
        READ = 1'b1;
        ADDR = address;
        SAE_DLY = delay;
        after_fall();
        READ = 1'b0;
        @(posedge CLK);
        #2.2;
        RST_N = 1'b0;
        #0.1;
        if (DOUT !== 4'd0)
            fail($sformatf("DOUT %b at reset mid-read", DOUT));
        if ($isunknown(DOUT))
            unknown_outputs++;
        expected = 4'd0;
        after_fall();
        after_fall();
        RST_N = 1'b1;
        repeat (READ_CLOCKS - 3) after_fall();
        if (DOUT !== 4'd0)
            fail($sformatf("DOUT %b after reset", DOUT));
    endtask

    // the sense pulses and DOUT over a stretch in which every READ must be ignored
    int         quiet_pulses;
    logic [3:0] quiet_dout;

    task automatic begin_quiet();
        quiet_pulses = sense_pulses;
        quiet_dout = DOUT;
    endtask

    task automatic end_quiet(input string what);
        if (sense_pulses != quiet_pulses)
            fail($sformatf("%0d sense pulses %s", sense_pulses - quiet_pulses, what));
        if (DOUT !== quiet_dout)
            fail($sformatf("DOUT %b, held %b, %s", DOUT, quiet_dout, what));
    endtask

    // READ for one clock, which must be ignored
    task automatic ignored_read(input logic [5:0] address);
        after_fall();
        READ = 1'b1;
        ADDR = address;
        SAE_DLY = 3'd2;
        after_fall();
        READ = 1'b0;
        ADDR = ~address;
    endtask

    // after PD's fall, READ every clock through the wake-up count, then a read
    // at the first edge that may take it. The count starts at the second
    // rising edge after the fall and the clock gate's edge follows.
    task automatic wake_and_read(input logic [5:0] address);
        begin_quiet();
        after_fall();
        READ = 1'b1;
        ADDR = ~address;
        SAE_DLY = 3'd2;
        repeat (wake_clocks + 1) after_fall();
        end_quiet("through the wake-up count");
        expected_word(address);
    endtask

    // the accepted read that ends wake_and_read, READ having been high
    task automatic expected_word(input logic [5:0] address);
        ADDR = address;
        reads++;
        check_read(address, 2);
        after_fall();
        READ = 1'b0;
        repeat (READ_CLOCKS - 1) after_fall();
    endtask

    initial begin
        logic [2:0] delays [4];

        delays = '{3'd0, 3'd1, 3'd6, 3'd7};
        PD = 1'b0;
        FT = 1'b0;
        READ = 1'b0;
        ADDR = 6'd0;
        SAE_DLY = 3'd0;
        RST_N = 1'b0;
        repeat (3) after_fall();
        RST_N = 1'b1;
        repeat (2) after_fall();

        // every word at each delay, back to back, in a stride order that differs per delay
        for (int set = 0; set < 4; set++) begin
            for (int n = 0; n < 64; n++) begin
                logic [5:0] address;
                address = 6'(n * 37 + set * 13);
                read_word(address, delays[set], (n % 3) == 1);
                if (n == RESET_READ)
                    read_cut_by_reset(6'(address + 1), delays[set]);
            end
        end
        repeat (READ_CLOCKS) after_fall();

        // flow-through: every word at k = 1 and 2
        FT = 1'b1;
        for (int set = 0; set < 2; set++) begin
            for (int n = 0; n < 64; n++)
                read_word(6'(n * 29 + set * 7), 3'(set + 1), (n % 5) == 2);
        end
        repeat (READ_CLOCKS) after_fall();

        // PD from idle with the clock running, READ while it is high, and the
        // wake-up count, in each DOUT mode
        for (int mode = 0; mode < 2; mode++) begin
            FT = 1'(mode);
            after_fall();
            PD = 1'b1;
            begin_quiet();
            repeat (2) after_fall();
            ignored_read(6'd11);
            repeat (3) after_fall();
            end_quiet("while PD is high");
            PD = 1'b0;
            wake_and_read(6'(23 + mode));
        end

        // PD in the middle of a read of each mode: the word is unspecified but
        // known, DOUT then holds it, and the first read after the count is whole
        for (int mode = 0; mode < 2; mode++) begin
            logic [3:0] cut;

            FT = 1'(mode);
            after_fall();
            READ = 1'b1;
            ADDR = 6'd45;
            SAE_DLY = 3'd1;
            after_fall();
            READ = 1'b0;
            if (mode == 0) begin
                #1;
            end else begin
                @(posedge CLK);
                #1;
            end
            PD = 1'b1;
            repeat (2) after_fall();
            cut = DOUT;
            if ($isunknown(cut))
                unknown_outputs++;
            begin_quiet();
            repeat (2) after_fall();
            PD = 1'b0;
            end_quiet("after a read cut by PD");
            expected = DOUT;
            wake_and_read(6'(50 + mode));
        end
        FT = 1'b0;

        // a PD pulse wholly within a stopped clock, then READ at once
        after_fall();
        clock_run = 0;
        begin_quiet();
        #3;
        PD = 1'b1;
        #10;
        PD = 1'b0;
        #5.5;
        clock_run = 1;
        end_quiet("with the clock stopped");
        wake_and_read(6'd58);

        // RST_N during power-down clears DOUT and leaves the count whole
        after_fall();
        PD = 1'b1;
        repeat (2) after_fall();
        RST_N = 1'b0;
        #0.1;
        if (DOUT !== 4'd0)
            fail($sformatf("DOUT %b at RST_N in power-down", DOUT));
        expected = 4'd0;
        after_fall();
        RST_N = 1'b1;
        repeat (2) after_fall();
        PD = 1'b0;
        wake_and_read(6'd6);
        repeat (READ_CLOCKS) after_fall();

        // a checking lane that never ran would otherwise leave no failure
        if (words_checked != reads)
            fail($sformatf("%0d reads issued, %0d words checked", reads, words_checked));

        $display("reads = %0d", reads);
        $display("words_checked = %0d", words_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
