`timescale 1ns / 1ps

module tatrom_macro (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       READ,
    input  logic [5:0] ADDR,
    input  logic [2:0] SAE_DLY,
    input  logic       PD,
    input  logic       FT,
    output logic [3:0] DOUT
);

    logic [3:0] row;
    logic [3:0] column_select;
    logic       wordline_enable;
    logic       sense_enable;
    logic       latch_reset;
    logic       wake;
    logic [3:0] q;

    sequencer control (
        .CLK(CLK), .RST_N(RST_N), .READ(READ), .ADDR(ADDR), .SAE_DLY(SAE_DLY), .PD(PD), .FT(FT),
        .Q(q), .ROW(row), .CSEL(column_select), .WLEN(wordline_enable), .SAE(sense_enable),
        .LRST(latch_reset), .WAKE(wake), .DOUT(DOUT)
    );

    // mask image, a coded cell reads 1
    logic [3:0] image [64];

    initial begin
        string path;
        string line;
        int    file;
        int    address;
        int    word;

        if (!$value$plusargs("image=%s", path))
            $fatal(1, "tatrom_macro: no +image=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tatrom_macro: cannot open %s", path);
        address = 0;
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%h", word) != 1 || address > 63)
                $fatal(1, "tatrom_macro: %s: unreadable line %s", path, line);
            image[address] = 4'(word);
            address++;
        end
        $fclose(file);
        if (address != 64)
            $fatal(1, "tatrom_macro: %s holds %0d words, not 64", path, address);
    end

    // row decoder and replica wordline, timed by the block runs. PD gates WLEN
    // at the decoder's input and holds IDLE low, so no cell conducts in
    // power-down.
    real wordline_rise_ns;
    real wordline_fall_ns;
    real idle_fall_ns;
    real idle_rise_ns;

    initial begin
        wordline_rise_ns = 1e9 * tatrom_params::value("t_wordline_rise");
        wordline_fall_ns = 1e9 * tatrom_params::value("t_wordline_fall");
        idle_fall_ns     = 1e9 * tatrom_params::value("t_idle_fall");
        idle_rise_ns     = 1e9 * tatrom_params::value("t_idle_rise");
    end

    logic decoder_enable;
    logic wordline = 1'b0;
    logic replica  = 1'b1;
    logic idle;

    assign decoder_enable = wordline_enable && (PD === 1'b0);
    assign idle           = replica && (PD === 1'b0);

    always @(posedge decoder_enable) begin
        wordline <= #(wordline_rise_ns) 1'b1;
        replica  <= #(idle_fall_ns) 1'b0;
    end

    always @(negedge decoder_enable) begin
        wordline <= #(wordline_fall_ns) 1'b0;
        replica  <= #(idle_rise_ns) 1'b1;
    end

    // selected cell of each bit: row ROW, column 4b + the selected group
    logic [1:0] group;
    logic       group_valid;

    always_comb begin
        group_valid = 1'b1;
        case (column_select)
            4'b0001: group = 2'd0;
            4'b0010: group = 2'd1;
            4'b0100: group = 2'd2;
            4'b1000: group = 2'd3;
            default: begin
                group       = 2'd0;
                group_valid = 1'b0;
            end
        endcase
    end

    logic [3:0] coded;
    assign coded = (group_valid && !$isunknown(row)) ? image[{row, group}] : 4'b0000;

    // sense paths
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : path
        tatrom_path sense (
            .wordline(wordline), .coded(coded[bit_index]), .idle(idle),
            .lrst(latch_reset), .sae(sense_enable), .q(q[bit_index])
        );
    end

endmodule
