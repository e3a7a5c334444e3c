// ---------------------------------------------------------------------------
// pi_filter_tb.sv : line writes under random steps and place-code jumps
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module pi_filter_tb;

    localparam int CYCLES = 20000;

    logic               wclk = 1'b0;
    logic               rst_n = 1'b0;
    logic               load = 1'b0;
    logic [5:0]         start_code = '0;
    logic               placing = 1'b0;
    logic [5:0]         place_code = '0;
    logic               enable = 1'b0;
    logic               update = 1'b0;
    logic signed [11:0] votes = '0;
    logic [3:0]         integral_shift = 4'd15;
    logic [7:0]         dead_band = '0;
    logic [5:0]         code;
    logic               arrived;
    logic [15:0]        therm;
    logic [1:0]         sign;

    tercel_pi_filter dut (.*);

    always #1000 wclk = ~wclk;

    function automatic int phase_code(input logic [15:0] lines, input logic [1:0] signs);
        int count;
        count = $countones(lines);
        case (signs)
            2'b11:   return count;
            2'b10:   return 32 - count;
            2'b00:   return 32 + count;
            default: return (64 - count) % 64;
        endcase
    endfunction

    int          seed = 5;
    int          faults = 0;
    int          jumps = 0;
    int          writes = 0;
    int          visited = 0;
    logic [63:0] seen = '0;
    logic [17:0] previous;
    logic [17:0] present;
    logic [17:0] changed;
    int          step;

    initial begin
        repeat (2) @(negedge wclk);
        rst_n  = 1'b1;
        enable = 1'b1;
        previous = {sign, therm};
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            // placing phases of 64 cycles jump the code anywhere, and loop phases step it
            if (cycle % 64 == 0)
                placing = ($urandom(seed) % 2) == 0;
            if (($urandom(seed) % 16) == 0)
                place_code = 6'($urandom(seed));
            update = ($urandom(seed) % 4) == 0;
            votes  = ($urandom(seed) % 2) ? 12'sd5 : -12'sd5;
            if (cycle % 4000 == 0)
                votes = (cycle / 4000) % 2 ? 12'sd5 : -12'sd5;
            @(negedge wclk);
            present = {sign, therm};
            changed = present ^ previous;
            if (changed != '0) begin
                writes++;
                if ($countones(changed) != 1)
                    faults++;
                if (changed[16] && !(&present[15:0]))
                    faults++;
                if (changed[17] && (|present[15:0]))
                    faults++;
                step = (phase_code(present[15:0], present[17:16]) - phase_code(previous[15:0], previous[17:16]) + 64) % 64;
                if (step != 0 && step != 1 && step != 63)
                    jumps++;
            end
            seen[code] = 1'b1;
            previous = present;
        end
        visited = $countones(seen);
        $display("writes = %0d", writes);
        $display("faults = %0d", faults);
        $display("jumps = %0d", jumps);
        $display("codes_visited = %0d", visited);
        if (faults != 0 || jumps != 0 || visited != 64)
            $fatal(1, "line walker failed");
        $finish;
    end

endmodule
