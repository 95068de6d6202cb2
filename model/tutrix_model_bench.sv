// Drives the real-number model as the transistor benches drive the macro, and writes records
// that the same Python measurements read.
//   +params=FILE  model parameters from the block benches
//   +run=sine     -0.5 dBFS sine at +frequency=HZ for +cycles=N clock cycles, a waveform record,
//                 or with +words the words with READY high and the VIN that decided each
//   +run=ramp     the staircase of +levels=FILE (one VIN a word), a waveform record
//   +run=yield    a slow ramp for each offset draw of +draws=FILE, the words on either side of
//                 every code change
//   +out=FILE     the record

`timescale 1ps / 1ps

module tutrix_model_bench;

    localparam real PD_FALL_PS = 5000.0;

    `include "tutrix_fixture.svh"

    string params_path, run, out_path;
    int out;

    // VIN at each rising edge, for the words' deciding input
    real vin_at_rise [$];
    always @(posedge clk) vin_at_rise.push_back(vin);

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // waveform record: time, vin, clk, d0..d3, ready, tap8, every RECORD_PS
    task automatic record_waveform(input real stop_ps, input real record_ps);
        $fwrite(out, "time vin clk d0 d1 d2 d3 ready tap8\n");
        while ($realtime < stop_ps * 1ps) begin
            $fwrite(out, "%.6e %.9f %.3f %.3f %.3f %.3f %.3f %.3f %.9f\n", $realtime * 1e-12, vin,
                    clk * vdd, d[0] * vdd, d[1] * vdd, d[2] * vdd, d[3] * vdd, ready * vdd,
                    dut.tap_level(8));
            #(record_ps * 1ps);
        end
    endtask

    task automatic sine_run();
        real frequency, amplitude, stop_ps;
        int cycles;
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "bench: +frequency is missing");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "bench: +cycles is missing");
        amplitude = 0.3 * $pow(10.0, -0.5 / 20.0);
        stop_ps = FIRST_RISE_PS + cycles * PERIOD_PS;
        fork
            forever begin
                vin = 1.1 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-12);
                #(dut.step_ps * 1ps);
            end
            begin
                #(PD_FALL_PS * 1ps);
                pd = 1'b0;
            end
        join_none
        if ($test$plusargs("words")) record_words(stop_ps);
        else record_waveform(stop_ps, dut.step_ps * 5);
    endtask

    task automatic record_words(input real stop_ps);
        $fwrite(out, "time vin code\n");
        while ($realtime < stop_ps * 1ps) begin
            @(negedge clk);
            if (ready && vin_at_rise.size() >= 3)
                $fwrite(out, "%.6e %.9f %0d\n", $realtime * 1e-12, vin_at_rise[vin_at_rise.size() - 3], d);
            if (vin_at_rise.size() > 8) void'(vin_at_rise.pop_front());
        end
    endtask

    task automatic ramp_run();
        string levels_path;
        int levels_file;
        real level, stop_ps;
        real levels [$];
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "bench: +levels is missing");
        levels_file = $fopen(levels_path, "r");
        if (levels_file == 0) $fatal(1, "bench: cannot open %s", levels_path);
        while ($fscanf(levels_file, "%f", level) == 1) levels.push_back(level);
        $fclose(levels_file);
        if (levels.size() == 0) $fatal(1, "bench: %s holds no level", levels_path);
        stop_ps = FIRST_RISE_PS + (levels.size() + 3) * PERIOD_PS;
        fork
            begin
                #(PD_FALL_PS * 1ps);
                pd = 1'b0;
            end
            // each level is set at a falling edge, mid-way between deciding edges
            begin
                foreach (levels[word]) begin
                    #((FIRST_RISE_PS + EDGE_PS / 2 + word * PERIOD_PS + PERIOD_PS / 2) * 1ps - $realtime);
                    vin = levels[word];
                end
            end
        join_none
        record_waveform(stop_ps, dut.step_ps * 5);
    endtask

    // One slow ramp a draw; words are taken on falling edges with READY high, and the VIN of
    // each is the one at its deciding rising edge, three rising edges before the capture.
    task automatic yield_run();
        string draws_path, line;
        int draws_file, draw, found, previous_code;
        real offsets [1:15];
        real step, previous_vin, previous_time;
        if (!$value$plusargs("draws=%s", draws_path)) $fatal(1, "bench: +draws is missing");
        if (!$value$plusargs("step=%f", step)) $fatal(1, "bench: +step is missing");
        draws_file = $fopen(draws_path, "r");
        if (draws_file == 0) $fatal(1, "bench: cannot open %s", draws_path);
        $fwrite(out, "time draw vin code\n");
        #(PD_FALL_PS * 1ps);
        pd = 1'b0;
        while ($fgets(line, draws_file) > 0) begin
            found = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f", draw,
                            offsets[1], offsets[2], offsets[3], offsets[4], offsets[5], offsets[6],
                            offsets[7], offsets[8], offsets[9], offsets[10], offsets[11], offsets[12],
                            offsets[13], offsets[14], offsets[15]);
            if (found != 16) $fatal(1, "bench: cannot read the draw line '%s'", line);
            for (int k = 1; k <= 15; k++) dut.offset_on[k] = offsets[k];

            vin = 0.78;
            wait_cycles(4);
            while (!ready) wait_cycles(1);
            previous_code = -1;
            previous_vin = 0.0;
            while (vin < 1.42) begin
                vin = vin + step;
                @(negedge clk);
                if (ready && vin_at_rise.size() >= 3) begin
                    automatic real decided = vin_at_rise[vin_at_rise.size() - 3];
                    if (int'(d) != previous_code) begin
                        if (previous_code >= 0) $fwrite(out, "%.6e %0d %.7f %0d\n", previous_time, draw, previous_vin, previous_code);
                        $fwrite(out, "%.6e %0d %.7f %0d\n", $realtime * 1e-12, draw, decided, d);
                    end
                    previous_code = int'(d);
                    previous_vin = decided;
                    previous_time = $realtime * 1e-12;
                end
                if (vin_at_rise.size() > 8) void'(vin_at_rise.pop_front());
            end
            $fwrite(out, "%.6e %0d %.7f %0d\n", previous_time, draw, previous_vin, previous_code);
        end
        $fclose(draws_file);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "bench: +params is missing");
        if (!$value$plusargs("run=%s", run)) $fatal(1, "bench: +run is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench: +out is missing");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "bench: +vdd is missing");
        dut.load(params_path);
        if ($value$plusargs("step_ps=%f", dut.step_ps)) $display("bench: time step %.1f ps", dut.step_ps);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "bench: cannot write %s", out_path);
        case (run)
            "sine":  sine_run();
            "ramp":  ramp_run();
            "yield": yield_run();
            default: $fatal(1, "bench: unknown run %s", run);
        endcase
        $fclose(out);
        $finish;
    end

endmodule
