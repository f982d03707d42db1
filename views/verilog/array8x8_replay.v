// Replays a write-and-read pattern through the ports of array8x8
`timescale 1ns / 1ps

module array8x8_replay;

    reg  [7:0] bl_drive, blb_drive, wl;
    wire [7:0] bl, blb;
    wire       vdd = 1'b1;
    wire       vss = 1'b0;

    // Bench drivers
    // A released bitline keeps its precharged level through a weak keeper, which stands for the
    // bitline's charge and gives way to the cell's read drive.
    assign bl = bl_drive;
    assign blb = blb_drive;
    assign (weak1, highz0) bl = 8'hff;
    assign (weak1, highz0) blb = 8'hff;

    array8x8 array (
        .BL0(bl[0]), .BL1(bl[1]), .BL2(bl[2]), .BL3(bl[3]),
        .BL4(bl[4]), .BL5(bl[5]), .BL6(bl[6]), .BL7(bl[7]),
        .BLB0(blb[0]), .BLB1(blb[1]), .BLB2(blb[2]), .BLB3(blb[3]),
        .BLB4(blb[4]), .BLB5(blb[5]), .BLB6(blb[6]), .BLB7(blb[7]),
        .WL0(wl[0]), .WL1(wl[1]), .WL2(wl[2]), .WL3(wl[3]),
        .WL4(wl[4]), .WL5(wl[5]), .WL6(wl[6]), .WL7(wl[7]),
        .VDD(vdd), .VSS(vss)
    );

    reg [8*1024-1:0] path;
    reg [8*256-1:0]  line;
    reg [8*64-1:0]   text, extra;
    reg [7:0]        word, read;
    integer          file, length, number, fields, cycle, row, expected, column, errors;

    // Bus operations, timed as in the SPICE bench up to the end of the read pulse
    task precharge;
        begin
            bl_drive = 8'hff;
            blb_drive = 8'hff;
            #1.0;
            bl_drive = 8'bz;
            blb_drive = 8'bz;
            #0.2;
        end
    endtask

    task write(input integer target, input [7:0] bits);
        begin
            for (column = 0; column < 8; column = column + 1) begin
                bl_drive[column] = bits[column] ? 1'bz : 1'b0;
                blb_drive[column] = bits[column] ? 1'b0 : 1'bz;
            end
            #0.2 wl[target] = 1'b1;
            #1.5 wl[target] = 1'b0;
            #0.2;
            bl_drive = 8'bz;
            blb_drive = 8'bz;
            #0.2;
        end
    endtask

    // A bit is read only from a complementary pair; any other pair is x
    task sense(input integer target, output [7:0] bits);
        begin
            wl[target] = 1'b1;
            #0.5;
            for (column = 0; column < 8; column = column + 1)
                if (bl[column] === 1'b1 && blb[column] === 1'b0)
                    bits[column] = 1'b1;
                else if (bl[column] === 1'b0 && blb[column] === 1'b1)
                    bits[column] = 1'b0;
                else
                    bits[column] = 1'bx;
            #0.5 wl[target] = 1'b0;
            #0.2;
        end
    endtask

    // Eight binary digits, column 0 last
    function binary(input [8*64-1:0] digits);
        integer index;
        begin
            binary = 1;
            for (index = 0; index < 64; index = index + 1)
                if (index < 8 ? digits[8*index +: 8] != "0" && digits[8*index +: 8] != "1"
                              : digits[8*index +: 8] != 0)
                    binary = 0;
        end
    endfunction

    initial begin
        bl_drive = 8'bz;
        blb_drive = 8'bz;
        wl = 8'b0;
        errors = 0;
        #1;

        // Read of a row before any write
        row = -1;
        if ($value$plusargs("read_only=%d", row)) begin
            if ((row >= 0 && row <= 7) !== 1'b1) begin
                $display("replay: +read_only=ROW names row %0d; the array has rows 0 to 7", row);
                $fatal(0);
            end
            precharge;
            sense(row, read);
            $display("row %0d read %b", row, read);
            $finish(0);
        end

        // Pattern file
        if (!$value$plusargs("pattern=%s", path)) begin
            $display("replay: give +pattern=PATH or +read_only=ROW");
            $fatal(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("replay: can't open the pattern %0s", path);
            $fatal(0);
        end

        // One cycle per data line
        number = 0;
        expected = 0;
        length = $fgets(line, file);
        while (length > 0) begin
            number = number + 1;
            if (line[8*length-1 -: 8] != "#" && $sscanf(line, "%s", text) == 1) begin
                fields = $sscanf(line, "%d %d %s %s", cycle, row, text, extra);
                if (fields != 3) begin
                    $display("replay: %0s line %0d: can't read it as 'cycle row word'", path, number);
                    $fatal(0);
                end
                if (cycle != expected) begin
                    $display("replay: %0s line %0d: cycle %0d where cycle %0d was expected",
                             path, number, cycle, expected);
                    $fatal(0);
                end
                if (row < 0 || row > 7) begin
                    $display("replay: %0s line %0d: row %0d of an array of 8 rows", path, number, row);
                    $fatal(0);
                end
                if (!binary(text)) begin
                    $display("replay: %0s line %0d: the word %0s is not 8 binary digits", path, number, text);
                    $fatal(0);
                end
                for (column = 0; column < 8; column = column + 1)
                    word[column] = text[8*column +: 8] == "1";

                precharge;
                write(row, word);
                precharge;
                sense(row, read);
                for (column = 0; column < 8; column = column + 1)
                    errors = errors + (read[column] !== word[column]);
                $display("cycle %0d row %0d written %b read %b", cycle, row, word, read);
                expected = expected + 1;
            end
            length = $fgets(line, file);
        end
        $fclose(file);

        if (expected == 0) begin
            $display("replay: %0s holds no cycle", path);
            $fatal(0);
        end
        $display("errors = %0d", errors);
        $finish(0);
    end

endmodule
