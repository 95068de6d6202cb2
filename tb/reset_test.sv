// Reset test of the back end: no output may be unknown once the reset has been asserted
`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD = 5.0;
    localparam int OUTPUT_BITS = 6;

    logic        clock = 1'b0;
    logic        power_down = 1'bx;
    logic        bias_ok = 1'bx;
    logic        bypass = 1'bx;
    logic [15:1] thermometer = 'x;
    logic        supply_ok = 1'bx;
    logic [3:0]  code;
    logic        ready;
    logic        bypass_q;

    tutrix_backend dut (
        .CLK(clock), .PD(power_down), .BIASOK(bias_ok), .BYP(bypass), .T(thermometer),
        .VOK(supply_ok), .D(code), .READY(ready), .BYPQ(bypass_q)
    );

    always #(PERIOD / 2) clock = ~clock;

    // checks on both clock edges
    logic checking = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int edges = 0;

    assign outputs = {bypass_q, ready, code};

    always @(posedge clock or negedge clock) begin
        if (checking) begin
            edges++;
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
                    seen_unknown[bit_index] = 1'b1;
                    $display("unknown output bit %0d at %0.2f ns", bit_index, $realtime);
                end
        end
    end

    // slices' words
    // A new word lands mid-cycle, as a decision does between CLKD edges. Every fifth word has a
    // bubble, and one word in eleven has a low supply bit.
    int word_count = 0;
    logic slices_running = 1'b0;

    function automatic logic [15:1] level_word(int level);
        logic [15:1] word = '0;
        for (int k = 1; k <= 15; k++) word[k] = (k <= level);
        return word;
    endfunction

    always @(negedge clock) begin
        if (slices_running) begin
            word_count++;
            thermometer <= level_word(word_count % 16) ^ ((word_count % 5 == 0) ? 15'h0040 : 15'h0000);
            supply_ok   <= (word_count % 11 != 0);
        end
    end

    task automatic cycles(int count);
        repeat (count) @(posedge clock);
    endtask

    // sequence
    initial begin
        #1;
        power_down = 1'b1;
        bias_ok    = 1'b0;
        checking   = 1'b1;
        cycles(8);

        // PD falls, the slices start, and the reference reports OK later
        @(negedge clock);
        power_down = 1'b0;
        bypass = 1'b0;
        slices_running = 1'b1;
        cycles(6);
        #1.3 bias_ok = 1'b1;
        cycles(24);

        // bypass round trip
        #0.7 bypass = 1'b1;
        cycles(12);
        #2.1 bypass = 1'b0;
        cycles(12);

        // power-down in operation, with the slices' words and BYP undefined again
        #1.9 power_down = 1'b1;
        #0.4 bias_ok = 1'b0;
        slices_running = 1'b0;
        thermometer = 'x;
        supply_ok = 1'bx;
        bypass = 1'bx;
        cycles(8);

        // second wake-up
        @(negedge clock);
        power_down = 1'b0;
        bypass = 1'b1;
        slices_running = 1'b1;
        cycles(4);
        #0.6 bias_ok = 1'b1;
        cycles(24);

        $display("checked %0d clock edges", edges);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
