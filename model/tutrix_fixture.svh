// Macro pins driven as in the transistor benches' fixture, and the model under test

    localparam real PERIOD_PS = 5000.0;
    localparam real FIRST_RISE_PS = 2500.0;
    localparam real EDGE_PS = 50.0;

    real vin = 0.78;
    real vdd = 1.8;
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic byp = 1'b0;
    logic [3:0] d;
    logic ready;
    real supply_mw;

    tutrix_model dut (
        .vin(vin), .vdd(vdd), .clk(clk), .pd(pd), .byp(byp), .d(d), .ready(ready), .supply_mw(supply_mw)
    );

    // clock rising at 2.5 ns, each level change at the midpoint of a 50 ps edge
    initial begin
        #((FIRST_RISE_PS + EDGE_PS / 2) * 1ps);
        forever begin
            clk = 1'b1;
            #((PERIOD_PS / 2) * 1ps);
            clk = 1'b0;
            #((PERIOD_PS / 2) * 1ps);
        end
    end
