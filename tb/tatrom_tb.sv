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
    logic [3:0] DOUT;

    tatrom_macro dut (
        .CLK(CLK), .RST_N(RST_N), .READ(READ), .ADDR(ADDR), .SAE_DLY(SAE_DLY), .DOUT(DOUT)
    );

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

    // 200 MHz clock
    initial begin
        CLK = 1'b0;
        #(CLOCK_START);
        forever #2.5 CLK = ~CLK;
    end

    // sense enable pulses, one for every read that is not cut by reset
    int sense_pulses = 0;
    always @(posedge dut.sense_enable) sense_pulses++;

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

        always @(issued) if (issued % 2 == lane) begin
            @(posedge CLK);
            pulses = sense_pulses;
            #(5.0 * checked_k[lane] + 2.5 - 0.3);
            if (DOUT !== held[lane])
                fail($sformatf("DOUT %b before its edge, read of %0d held %b",
                               DOUT, checked_address[lane], held[lane]));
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

    initial begin
        logic [2:0] delays [4];

        delays = '{3'd0, 3'd1, 3'd6, 3'd7};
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
