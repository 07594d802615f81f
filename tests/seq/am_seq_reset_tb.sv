// am_seq_reset_tb: outputs known after reset from unknown flops and unknown pins
`timescale 1ns / 1ps

// Nine copies of the sequencer start from Icarus's unknown state (no initial values). Copy 0
// has every pin unknown before reset; copy n (1 to 8) has only pin n - 1 of
// {CLK, RST_N, PD, HOLD, EN[3:0]} unknown, the others at known levels, with the clock running
// where it is known. Reset then falls while the other unknown pins are still unknown, the
// pins take known levels during reset, and reset rises between clock edges. Every output bit of
// every copy is sampled in reset and after each edge of the ten cycles after its release;
// each sample with an X or Z counts once.

module am_seq_reset_tb;

    localparam real T = 1000.0;
    localparam int  NRUN = 9;

    logic clk_run = 1'b0;
    always #(T / 2) clk_run = ~clk_run;

    // the pins known, and a mask of the pins held unknown (before the reset's pin phase)
    logic known = 1'b0;       // pins take their levels
    logic rst_n = 1'bx;       // shared reset level once known

    logic [7:0]  pins  [NRUN];
    wire  [15:0] sel   [NRUN];
    wire  [3:0]  park  [NRUN];
    wire  [3:0]  pre   [NRUN];

    // {CLK, RST_N, PD, HOLD, EN[3:0]}: known levels, then unknowns per copy
    function automatic logic [7:0] drive(input int n, input logic clk, input logic rn, input logic ok);
        logic [7:0] v;
        v = {clk, rn, 1'b0, 1'b0, 4'b1011};
        if (!ok) begin
            if (n == 0) v = 8'bxxxx_xxxx;
            else v[8 - n] = 1'bx;
            // an unknown reset pin is unknown only until reset falls
            if (rn !== 1'bx) v[6] = rn;
        end
        return v;
    endfunction

    genvar n;
    generate
        for (n = 0; n < NRUN; n++) begin : copy
            always @* pins[n] = drive(n, clk_run, rst_n, known);
            am_seq dut (
                .CLK(pins[n][7]), .RST_N(pins[n][6]), .PD(pins[n][5]), .HOLD(pins[n][4]),
                .EN(pins[n][3:0]), .SEL(sel[n]), .PARK(park[n]), .PRE(pre[n])
            );
        end
    endgenerate

    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string where);
        for (int i = 0; i < NRUN; i++) begin
            samples++;
            if ((^{sel[i], park[i], pre[i]}) === 1'bx) begin
                unknowns++;
                $display("UNKNOWN copy %0d %s t=%0t: SEL %b PARK %b PRE %b", i, where, $time,
                         sel[i], park[i], pre[i]);
            end
        end
    endtask

    int x_before = 0;

    initial begin
        // unknown pins with the clock running where it is known
        #(3 * T + T / 4);
        for (int i = 0; i < NRUN; i++)
            if ((^{sel[i], park[i], pre[i]}) === 1'bx) x_before++;
        // reset falls while the unknown pins are still unknown
        rst_n = 1'b0;
        #(T / 2);
        sample("in reset, pins unknown");
        known = 1'b1;
        #(T);
        sample("in reset, pins known");
        rst_n = 1'b1;
        #1;
        sample("at release");
        repeat (20) begin
            @(clk_run); #1;
            sample("after release");
        end
        // the start must have been unknown, or the test proved nothing
        if (x_before == 0) begin
            unknowns++;
            $display("UNKNOWN check void: no copy was unknown before reset");
        end
        $display("samples = %0d, copies unknown before reset = %0d", samples, x_before);
        $display("unknowns = %0d", unknowns);
        $display("am_seq_reset_tb: end");
        $finish;
    end

endmodule
