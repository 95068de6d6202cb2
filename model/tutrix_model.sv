// Real-number model of the Tutrix converter, wrapped around the back end's own RTL.
// Each of the 15 comparators takes VIN through its preamplifier, a first-order low-pass, and
// compares it with its ladder tap plus its own offset on the rising latch clock. Its output T
// follows one decision delay later, longer as the overdrive shrinks, and the back end registers
// T on CLKD exactly as on the chip. The ladder is an RC line whose taps VIN drives through the
// input pairs' gate capacitance, and a 16th comparator against tap 8 gives VOK.

`timescale 1ps / 1ps

module tutrix_model (
    input  real        vin,
    input  real        vdd,
    input  logic       clk,
    input  logic       pd,
    input  logic       byp,
    output logic [3:0] d,
    output logic       ready,
    output real        supply_mw
);

    localparam int TAPS = 15;
    localparam real VREFN = 0.8;
    localparam real VREFP = 1.4;
    localparam real LSB = (VREFP - VREFN) / 16.0;
    localparam real DIVIDER = 12.0 / 17.0;

    // time step of the taps and preamplifiers; a slow ramp can take a coarse one
    real step_ps = 10.0;

    // parameters from the block benches
    real offset_on     [1:TAPS];
    real offset_bypass [1:TAPS];
    real offset_detector;
    real segment_ohm;
    real tap_on_f;
    real tap_bypass_f;
    real coupling_on_f;
    real coupling_bypass_f;
    real coupling_on_ps;
    real coupling_bypass_ps;
    real preamp_tau_ps;
    real delay_ref_ps;
    real delay_fast_ps;
    real delay_slope_ps;
    real overdrive_ref;
    real clkl_delay_ps;
    real clkd_delay_ps;
    real biasok_delay_ps;
    real power_on_mw;
    real power_bypass_mw;
    real power_down_mw;

    initial begin
        for (int k = 1; k <= TAPS; k++) begin
            offset_on[k] = 0.0;
            offset_bypass[k] = 0.0;
        end
        segment_ohm = 500.0;
        tap_on_f = 1.5e-12;
        tap_bypass_f = 1.5e-12;
        coupling_on_f = 0.0;
        coupling_bypass_f = 0.0;
        coupling_on_ps = 0.0;
        coupling_bypass_ps = 0.0;
        offset_detector = 0.0;
        preamp_tau_ps = 200.0;
        delay_ref_ps = 800.0;
        delay_fast_ps = 500.0;
        delay_slope_ps = 60.0;
        overdrive_ref = 2e-3;
        clkl_delay_ps = 200.0;
        clkd_delay_ps = 800.0;
        biasok_delay_ps = 30000.0;
        power_on_mw = 0.0;
        power_bypass_mw = 0.0;
        power_down_mw = 0.0;
    end

    // Parameter file: one "name tap value" line each, tap 0 for a value of the whole converter,
    // and # for comments.
    task automatic load(input string path);
        int file, found, tap;
        string name, line;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            found = $sscanf(line, "%s %d %f", name, tap, value);
            if (found != 3) $fatal(1, "model: cannot read the line '%s' of %s", line, path);
            if (tap == 0) set_value(name, value);
            else set_tap(name, tap, value);
        end
        $fclose(file);
    endtask

    task automatic set_tap(input string name, input int tap, input real value);
        if (tap < 1 || tap > TAPS) $fatal(1, "model: no tap %0d for %s", tap, name);
        case (name)
            "offset_on":       offset_on[tap] = value;
            "offset_bypass":   offset_bypass[tap] = value;
            default: $fatal(1, "model: unknown tap parameter %s", name);
        endcase
    endtask

    task automatic set_value(input string name, input real value);
        case (name)
            "offset_detector": offset_detector = value;
            "segment_ohm":     segment_ohm = value;
            "tap_on_f":        tap_on_f = value;
            "tap_bypass_f":    tap_bypass_f = value;
            "coupling_on_f":   coupling_on_f = value;
            "coupling_bypass_f": coupling_bypass_f = value;
            "coupling_on_ps":  coupling_on_ps = value;
            "coupling_bypass_ps": coupling_bypass_ps = value;
            "preamp_tau_ps":   preamp_tau_ps = value;
            "delay_ref_ps":    delay_ref_ps = value;
            "delay_fast_ps":   delay_fast_ps = value;
            "delay_slope_ps":  delay_slope_ps = value;
            "overdrive_ref":   overdrive_ref = value;
            "clkl_delay_ps":   clkl_delay_ps = value;
            "clkd_delay_ps":   clkd_delay_ps = value;
            "biasok_delay_ps": biasok_delay_ps = value;
            "power_on_mw":     power_on_mw = value;
            "power_bypass_mw": power_bypass_mw = value;
            "power_down_mw":   power_down_mw = value;
            default: $fatal(1, "model: unknown parameter %s", name);
        endcase
    endtask

    // clocks
    // CLKL is CLK gated by PD, and CLKD is CLKL inverted and delayed; PD holds both low.
    logic clkl = 1'b0;
    logic clkd = 1'b0;

    always @(posedge clk or negedge clk or posedge pd or negedge pd) begin
        automatic logic level = clk & ~pd;
        fork
            begin
                #(clkl_delay_ps * 1ps);
                clkl = level & ~pd;
            end
        join_none
    end

    always @(posedge clkl or negedge clkl or posedge pd or negedge pd) begin
        automatic logic level = ~clkl & ~pd;
        if (pd) clkd = 1'b0;
        else
            fork
                begin
                    #(clkd_delay_ps * 1ps);
                    clkd = level & ~pd;
                end
            join_none
    end

    // reference
    logic biasok = 1'b0;
    int pd_falls = 0;

    always @(posedge pd or negedge pd) begin
        if (pd) biasok = 1'b0;
        else begin
            automatic int fall;
            pd_falls = pd_falls + 1;
            fall = pd_falls;
            fork
                begin
                    #(biasok_delay_ps * 1ps);
                    if (!pd && fall == pd_falls) biasok = 1'b1;
                end
            join_none
        end
    end

    // back end
    logic [15:1] thermometer = '0;
    logic vok = 1'b0;
    logic bypq;

    tutrix_backend backend (
        .CLK(clkd), .PD(pd), .BIASOK(biasok), .BYP(byp), .T(thermometer), .VOK(vok),
        .D(d), .READY(ready), .BYPQ(bypq)
    );

    // tails off in bypass and in power-down
    logic bypass;
    assign bypass = bypq | pd;

    // ladder taps and preamplifier outputs, stepped in time
    // tap_error is a tap's distance from its static level, seen is VIN less the tap as the latch
    // sees it, through the preamplifier's pole when the tails are on. Each tap node holds its own
    // capacitance, coupling_f of it to VIN, and a segment to either neighbour; the ends are the
    // references. VIN reaches the taps through the pairs' common sources, so the coupling takes
    // VIN through a pole of its own (vin_coupled). One implicit Euler step a time step solves
    //   (C / h - L / R) e[n+1] = C / h e[n] + coupling / h (vc[n+1] - vc[n])
    // with L the line's second difference, by forward elimination and back substitution.
    real tap_error [0:TAPS+1];
    real seen [1:TAPS];
    real vin_coupled = 0.0;
    real vin_coupled_last = 0.0;

    initial begin
        for (int k = 0; k <= TAPS + 1; k++) tap_error[k] = 0.0;
        for (int k = 1; k <= TAPS; k++) seen[k] = 0.0;
    end

    function automatic real tap_level(int k);
        return VREFN + k * LSB + tap_error[k];
    endfunction

    task automatic step_ladder(input real capacitance, input real coupling, input real step_s);
        real diagonal, link;
        real upper [1:TAPS];
        real right [1:TAPS];
        diagonal = capacitance / step_s + 2.0 / segment_ohm;
        link = -1.0 / segment_ohm;
        for (int k = 1; k <= TAPS; k++) begin
            automatic real pivot = diagonal - (k > 1 ? link * upper[k-1] : 0.0);
            automatic real source = capacitance / step_s * tap_error[k]
                                  + coupling / step_s * (vin_coupled - vin_coupled_last);
            upper[k] = link / pivot;
            right[k] = (source - (k > 1 ? link * right[k-1] : 0.0)) / pivot;
        end
        tap_error[TAPS] = right[TAPS];
        for (int k = TAPS - 1; k >= 1; k--) tap_error[k] = right[k] - upper[k] * tap_error[k+1];
    endtask

    function automatic real follow(real state, real target, real tau_ps);
        if (tau_ps <= 0.0) return target;
        return state + (target - state) * (1.0 - $exp(-step_ps / tau_ps));
    endfunction

    // the first step takes VIN as it is, so the taps start settled
    initial begin
        #0;
        vin_coupled = vin;
        vin_coupled_last = vin;
    end

    always begin
        #(step_ps * 1ps);
        vin_coupled = follow(vin_coupled, vin, bypass ? coupling_bypass_ps : coupling_on_ps);
        if (bypass) step_ladder(tap_bypass_f, coupling_bypass_f, step_ps * 1e-12);
        else step_ladder(tap_on_f, coupling_on_f, step_ps * 1e-12);
        for (int k = 1; k <= TAPS; k++) begin
            if (bypass) seen[k] = vin - tap_level(k);
            else seen[k] = follow(seen[k], vin - tap_level(k), preamp_tau_ps);
        end
        vin_coupled_last = vin_coupled;
    end

    // comparators
    // A decision with overdrive v takes delay_ref + slope * ln(overdrive_ref / v), and no less
    // than delay_fast. Until then the SR latch holds the last decision.
    int decisions = 0;

    function automatic real decision_delay_ps(real overdrive);
        automatic real magnitude = overdrive < 0 ? -overdrive : overdrive;
        automatic real delay;
        if (magnitude < 1e-12) magnitude = 1e-12;
        delay = delay_ref_ps + delay_slope_ps * $ln(overdrive_ref / magnitude);
        return delay < delay_fast_ps ? delay_fast_ps : delay;
    endfunction

    always @(posedge clkl) begin
        automatic int edge_count;
        decisions = decisions + 1;
        edge_count = decisions;
        for (int k = 1; k <= TAPS; k++) begin
            automatic int tap = k;
            automatic real overdrive = seen[k] - (bypass ? offset_bypass[k] : offset_on[k]);
            automatic logic decision = overdrive > 0.0;
            fork
                begin
                    #(decision_delay_ps(overdrive) * 1ps);
                    if (!pd && edge_count == decisions) thermometer[tap] = decision;
                end
            join_none
        end
        begin
            automatic real overdrive = DIVIDER * vdd - (VREFN + 8 * LSB) - offset_detector;
            automatic logic decision = overdrive > 0.0;
            fork
                begin
                    #(decision_delay_ps(overdrive) * 1ps);
                    if (!pd && edge_count == decisions) vok = decision;
                end
            join_none
        end
    end

    // the SR latches' third input holds Q low in power-down
    always @(posedge pd) begin
        thermometer = '0;
        vok = 1'b0;
    end

    // power
    assign supply_mw = pd ? power_down_mw : (bypq ? power_bypass_mw : power_on_mw);

endmodule
