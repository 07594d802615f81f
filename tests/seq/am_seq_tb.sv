// am_seq_tb: self-checking bench of the rotation sequencer
`timescale 1ns / 1ps

// The reference below is written from the architecture's equations, per output rather than
// per group: output j is served by group (j - k) mod 4, which runs when EN[j] and not PD, as
// seen after the two synchronising flops. Reset contract: k = 0, every group parked, and the
// synchronised pins read as PD high, HOLD low, EN all low until two rising edges have passed.
// Outputs are compared 1 ns after every edge; any output change away from a CLK edge or the
// fall of RST_N also counts as a failure.

module am_seq_tb;

    localparam real T    = 1000.0;  // 1 MHz product clock
    localparam int  NRND = 20000;   // random cycles
    localparam int  VERBOSE_MAX = 20;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        PD = 1'b1;
    logic        HOLD = 1'b0;
    logic [3:0]  EN = 4'b0000;
    wire  [15:0] SEL;
    wire  [3:0]  PARK;
    wire  [3:0]  PRE;

    // the real-number model of the block, which runs the sequencer itself; its currents are
    // not judged here (the model bench does that)
    real IOUT0, IOUT1, IOUT2, IOUT3;

    am_model dut (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .HOLD(HOLD), .EN(EN),
        .VDDA(3.3), .TEMP_C(27.0),
        .IOUT0(IOUT0), .IOUT1(IOUT1), .IOUT2(IOUT2), .IOUT3(IOUT3),
        .SEL(SEL), .PARK(PARK), .PRE(PRE)
    );

    // ---- reference ------------------------------------------------------------------

    logic [1:0] r_k;
    logic [3:0] r_park, r_pre;
    logic       r_pd1, r_pd2, r_hold1, r_hold2;
    logic [3:0] r_en1, r_en2;
    logic [1:0] r_k_nxt;
    logic [3:0] r_park_nxt;

    // parks for a state: output j's group is (j - k) mod 4
    function automatic logic [3:0] parks(input logic pd, input logic [3:0] en, input logic [1:0] k);
        logic [3:0] p;
        p = 4'b1111;
        for (int j = 0; j < 4; j++) begin
            if (!pd && en[j]) p[2'(j - k)] = 1'b0;
        end
        return p;
    endfunction

    // selects for a state: one line per running group, at its output
    function automatic logic [15:0] selects(input logic [3:0] park, input logic [1:0] k);
        logic [15:0] s;
        s = '0;
        for (int j = 0; j < 4; j++) begin
            if (!park[2'(j - k)]) s[4 * (2'(j - k)) + j] = 1'b1;
        end
        return s;
    endfunction

    // next state from the synchronised pins
    task automatic ref_plan;
        r_k_nxt    = (r_pd2 || r_hold2) ? r_k : r_k + 2'd1;
        r_park_nxt = parks(r_pd2, r_en2, r_k_nxt);
    endtask

    task automatic ref_reset;
        r_k = 2'd0; r_park = 4'b1111; r_pre = 4'b0000;
        r_pd1 = 1'b1; r_pd2 = 1'b1; r_hold1 = 1'b0; r_hold2 = 1'b0;
        r_en1 = 4'b0000; r_en2 = 4'b0000;
    endtask

    // ---- checks ---------------------------------------------------------------------

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= VERBOSE_MAX) $display("FAIL t=%0t ns: %s", $time, what);
    endtask

    // coverage: a bench that exercised nothing must not pass
    int n_steps = 0, n_unpark = 0, n_park = 0, n_pre = 0, n_hold = 0, n_pd = 0, n_reset = 0;
    int n_k[4] = '{0, 0, 0, 0};

    // full state after a rising edge (or reset)
    task automatic check_state(input string where);
        logic [15:0] sel_exp;
        logic [3:0] grp;
        int units, ones;
        checks++;
        sel_exp = selects(r_park, r_k);
        if (PARK !== r_park)
            fail($sformatf("%s: PARK %b, expected %b", where, PARK, r_park));
        if (SEL !== sel_exp)
            fail($sformatf("%s: SEL %h, expected %h (k = %0d)", where, SEL, sel_exp, r_k));
        if (PRE !== 4'b0000)
            fail($sformatf("%s: PRE %b after a rising edge", where, PRE));
        // properties that need no reference state
        // (group selects copied first: Icarus 12 misreads a system function of a part-select
        // inside a longer condition)
        for (int g = 0; g < 4; g++) begin
            grp = SEL[4*g +: 4];
            ones = $countones(grp);
            if (PARK[g] !== 1'b0) begin
                if (grp !== 4'b0000) fail($sformatf("%s: parked group %0d selects %b", where, g, grp));
            end else if (ones != 1) begin
                fail($sformatf("%s: running group %0d selects %b, not one-hot", where, g, grp));
            end
        end
        for (int j = 0; j < 4; j++) begin
            units = 0;
            for (int g = 0; g < 4; g++) units += 4 * SEL[4*g + j];
            if (units != (r_park != 4'b1111 && !r_park[2'(j - r_k)] ? 4 : 0))
                fail($sformatf("%s: output %0d has %0d units", where, j, units));
        end
    endtask

    // pre-charge after a falling edge: exactly the groups that unpark at the next rise
    task automatic check_pre(input string where);
        checks++;
        if (PRE !== r_pre)
            fail($sformatf("%s: PRE %b, expected %b", where, PRE, r_pre));
        if ((PRE & ~PARK) !== 4'b0000)
            fail($sformatf("%s: PRE %b on a running group (PARK %b)", where, PRE, PARK));
        if (PARK !== r_park || SEL !== selects(r_park, r_k))
            fail($sformatf("%s: PARK or SEL moved on the falling edge", where));
    endtask

    // ---- reference and comparison at every edge -------------------------------------

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ref_reset();
            n_reset++;
            #1 check_state("reset");
        end else begin
            ref_plan();
            if (r_k_nxt != r_k) n_steps++;
            if (r_hold2 && !r_pd2) n_hold++;
            if (r_pd2) n_pd++;
            n_unpark += $countones(r_park & ~r_park_nxt);
            n_park   += $countones(~r_park & r_park_nxt);
            r_k = r_k_nxt;
            r_park = r_park_nxt;
            r_pre = 4'b0000;
            n_k[r_k]++;
            // synchronisers shift after the plan that used them
            r_pd2 = r_pd1; r_pd1 = PD;
            r_hold2 = r_hold1; r_hold1 = HOLD;
            r_en2 = r_en1; r_en1 = EN;
            #1 check_state("rise");
        end
    end

    always @(negedge CLK) begin
        if (RST_N) begin
            ref_plan();
            r_pre = r_park & ~r_park_nxt;
            n_pre += $countones(r_pre);
            #1 check_pre("fall");
        end
    end

    // outputs move only with a CLK edge or the fall of RST_N
    realtime t_edge = -1.0;
    always @(CLK or negedge RST_N) t_edge = $realtime;
    always @(SEL or PARK or PRE) begin
        if ($realtime > 0 && $realtime != t_edge)
            fail($sformatf("outputs moved between edges (SEL %h PARK %b PRE %b)", SEL, PARK, PRE));
    end

    // ---- clock and stimulus ---------------------------------------------------------

    always #(T / 2) CLK = ~CLK;

    // wait n rising edges, then a quarter period (inputs change away from edges)
    task automatic rises(input int n);
        repeat (n) @(posedge CLK);
        #(T / 4);
    endtask

    // wait about d ns, ending at least 2 ns from a CLK edge (no race with the release)
    task automatic wait_off_edge(input int d);
        real t_end, ph;
        t_end = $realtime + d;
        ph = t_end - (T / 2) * $floor(t_end / (T / 2));
        if (ph < 2.0) t_end += 2.0;
        else if (ph > T / 2 - 2.0) t_end -= 2.0;
        #(t_end - $realtime);
    endtask

    // SEL pattern for all groups running at state k
    function automatic logic [15:0] all_at(input logic [1:0] k);
        return selects(4'b0000, k);
    endfunction

    // state seen on the outputs
    logic [1:0] k_seen;
    function automatic logic [1:0] k_of_group0(input logic [15:0] s);
        for (int j = 0; j < 4; j++) if (s[j]) return 2'(j);
        return 2'd0;
    endfunction

    // state from any running group: group g at output j means k = j - g
    function automatic logic [1:0] k_running(input logic [15:0] s, input logic [3:0] park);
        logic [1:0] k;
        k = 2'd0;
        for (int g = 3; g >= 0; g--)
            for (int j = 0; j < 4; j++)
                if (!park[g] && s[4*g + j]) k = 2'(j - g);
        return k;
    endfunction

    integer seed = 32'h5eed_0a11;
    int r;

    initial begin
        ref_reset();

        // ---- D1: reset, then k = 0 seen with HOLD high from the start
        PD = 1'b0; HOLD = 1'b1; EN = 4'b1111;
        #(T / 4) RST_N = 1'b0;
        #(T) RST_N = 1'b1;
        if (PARK !== 4'b1111 || SEL !== 16'h0000 || PRE !== 4'b0000) fail("D1: not parked in reset");
        rises(2);
        if (PARK !== 4'b1111) fail("D1: unparked before the synchronisers passed PD");
        rises(1);
        if (PARK !== 4'b0000 || SEL !== all_at(2'd0)) fail($sformatf("D1: SEL %h after reset, expected k = 0 (%h)", SEL, all_at(2'd0)));

        // ---- D2: HOLD freezes k; release steps once per rise after two flops
        rises(5);
        if (SEL !== all_at(2'd0)) fail("D2: k moved under HOLD");
        HOLD = 1'b0;
        rises(2);
        if (SEL !== all_at(2'd0)) fail("D2: k stepped before HOLD passed its flops");
        rises(1);
        if (SEL !== all_at(2'd1)) fail("D2: k did not step after HOLD release");
        rises(1);
        if (SEL !== all_at(2'd2)) fail("D2: k did not step on the next rise");
        HOLD = 1'b1;
        rises(3);
        k_seen = k_of_group0(SEL);
        rises(4);
        if (k_of_group0(SEL) !== k_seen) fail("D2: k moved under HOLD (second time)");
        HOLD = 1'b0;
        rises(6);

        // ---- D3: EN[2] low parks output 2's group at the third rise, one group only
        EN = 4'b1011;
        rises(2);
        if (PARK !== 4'b0000) fail("D3: park before EN passed its flops");
        rises(1);
        if ($countones(PARK) != 1) fail($sformatf("D3: PARK %b with one output disabled", PARK));
        k_seen = k_running(SEL, PARK);
        if (PARK !== 4'b0001 << 2'(2 - k_seen)) fail($sformatf("D3: PARK %b, output 2's group at k = %0d not parked", PARK, k_seen));
        // a group unparks every rise now: PRE high over the low phase before
        @(negedge CLK); #1;
        if ($countones(PRE) != 1) fail($sformatf("D3: PRE %b before an unpark", PRE));
        @(posedge CLK); #1;
        if (PRE !== 4'b0000) fail("D3: PRE did not fall with the unparking rise");
        EN = 4'b1111;
        rises(4);

        // ---- D4: PD parks every group at once at the third rise; release pre-charges all four
        PD = 1'b1;
        rises(2);
        if (PARK !== 4'b0000) fail("D4: park before PD passed its flops");
        k_seen = k_of_group0(SEL);
        @(posedge CLK); #1;
        if (PARK !== 4'b1111 || SEL !== 16'h0000) fail($sformatf("D4: PARK %b SEL %h under PD", PARK, SEL));
        rises(5);
        PD = 1'b0;
        rises(2);
        @(negedge CLK); #1;
        if (PRE !== 4'b1111) fail($sformatf("D4: PRE %b before PD release unparks", PRE));
        @(posedge CLK); #1;
        if (PRE !== 4'b0000 || PARK !== 4'b0000) fail("D4: release did not unpark every group");
        if (SEL !== all_at(k_seen + 2'd1)) fail("D4: k not held under PD");
        rises(4);

        // ---- R: random pins, async resets now and then
        for (int c = 0; c < NRND; c++) begin
            #($urandom(seed) % 400 + 50);       // somewhere in the high phase or early low
            r = $urandom(seed) % 100;
            if (r < 30) EN = $urandom(seed);
            else if (r < 34) PD = ~PD;
            else if (r < 40) HOLD = ~HOLD;
            else if (r < 41) begin
                RST_N = 1'b0;
                wait_off_edge($urandom(seed) % 1500 + 20);
                RST_N = 1'b1;
            end
            @(posedge CLK);
        end
        rises(4);

        // coverage
        if (n_steps < 1000 || n_unpark < 1000 || n_park < 1000 || n_pre < 1000 || n_hold < 100
            || n_pd < 100 || n_reset < 10 || n_k[0] < 100 || n_k[1] < 100 || n_k[2] < 100 || n_k[3] < 100)
            fail("coverage too low");
        $display("checks = %0d, steps = %0d, unparks = %0d, parks = %0d, pre = %0d, hold = %0d, pd = %0d, resets = %0d",
                 checks, n_steps, n_unpark, n_park, n_pre, n_hold, n_pd, n_reset);
        $display("failures = %0d", failures);
        $display("am_seq_tb: end");
        $finish;
    end

endmodule
