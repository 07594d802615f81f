// am_model_record_tb: long runs of the model for the aging and standby records
`timescale 1ns / 1ps

module am_model_record_tb;

    // settings, as plusargs:
    //   +schedule=random   random enable patterns (+seed, each held 1 to +hold_max clocks) for +clocks
    //   +schedule=standby  all enabled for +pre clocks, EN0 low for +standby clocks, all enabled for +post
    //   +schedule=enabled  all enabled for +clocks
    //   +hold=1            rotation frozen (HOLD high from reset)
    //   +vov=V             a unit's stress overdrive while its gate is on VG or VGP
    //   +age_mv_per_vs=K   live aging: each unit's DVTH = K x its stress integral so far
    //   +rows=FILE         one row per state, sampled at the falling clock edge
    string  schedule      = "enabled";
    string  rows          = "";
    integer seed          = 1;
    integer clocks        = 12;
    integer hold_max      = 80;
    integer pre           = 40;
    integer standby       = 10000;
    integer post          = 40;
    integer frozen        = 0;
    real    vov           = 0.4;
    real    age_mv_per_vs = 0.0;
    real    vdda          = 3.3;
    real    temp_c        = 27.0;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd    = 1'b0;
    logic        hold  = 1'b0;
    logic [3:0]  en    = 4'b1111;
    real         iout0, iout1, iout2, iout3;
    logic [15:0] sel;
    logic [3:0]  park, pre_charge;

    am_model dut (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .HOLD(hold), .EN(en),
        .VDDA(vdda), .TEMP_C(temp_c),
        .IOUT0(iout0), .IOUT1(iout1), .IOUT2(iout2), .IOUT3(iout3),
        .SEL(sel), .PARK(park), .PRE(pre_charge)
    );

    // 1 MHz clock; reset low from 0.1 to 200 ns
    always #500 clk = ~clk;

    initial begin
        #0.1 rst_n = 1'b0;
        #199.9 rst_n = 1'b1;
    end

    // stress integral of each unit (V s): overdrive while its gate is not parked at the rail
    real stress [16];
    real last_ns;

    task automatic accumulate();
        real span;
        span = ($realtime - last_ns) * 1e-9;
        for (int i = 0; i < 16; i++)
            if (!(park[i % 4] === 1'b1 && pre_charge[i % 4] !== 1'b1))
                stress[i] += vov * span;
        last_ns = $realtime;
        if (age_mv_per_vs > 0.0)
            for (int i = 0; i < 16; i++)
                dut.DVTH[i] = age_mv_per_vs * 1e-3 * stress[i];
    endtask

    // PARK and PRE change on clock edges only, so summing just before each edge is exact
    always @(clk) accumulate();

    integer fd;
    integer total;

    initial begin
        void'($value$plusargs("schedule=%s", schedule));
        void'($value$plusargs("rows=%s", rows));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("hold_max=%d", hold_max));
        void'($value$plusargs("pre=%d", pre));
        void'($value$plusargs("standby=%d", standby));
        void'($value$plusargs("post=%d", post));
        void'($value$plusargs("hold=%d", frozen));
        void'($value$plusargs("vov=%f", vov));
        void'($value$plusargs("age_mv_per_vs=%f", age_mv_per_vs));
        void'($value$plusargs("vdda=%f", vdda));
        void'($value$plusargs("temp=%f", temp_c));
        for (int i = 0; i < 16; i++)
            stress[i] = 0.0;
        last_ns = 0.0;
        hold = frozen != 0;
        fd = 0;
        if (rows != "") begin
            fd = $fopen(rows, "w");
            if (fd == 0) begin
                $display("am_model_record_tb: cannot write %s", rows);
                $finish;
            end
            $fdisplay(fd, "time en iout0 iout1 iout2 iout3");
        end
        total = schedule == "standby" ? pre + standby + post : clocks;
    end

    // enable schedule, changed on the falling edge: am_seq samples EN on the rising one
    integer left = 0;

    initial begin
        #1;
        for (int n = 0; n < total; n++) begin
            @(negedge clk);
            if (schedule == "random") begin
                if (left == 0) begin
                    en   = $random(seed);
                    left = 1 + {$random(seed)} % hold_max;
                end
                left = left - 1;
            end else if (schedule == "standby") begin
                en = (n >= pre && n < pre + standby) ? 4'b1110 : 4'b1111;
            end else begin
                en = 4'b1111;
            end
            if (fd != 0)
                $fdisplay(fd, "%.9e %0d %.12e %.12e %.12e %.12e", $realtime * 1e-9, en, iout0, iout1, iout2, iout3);
        end
        @(negedge clk);
        accumulate();
        if (fd != 0)
            $fclose(fd);
        for (int i = 0; i < 16; i++)
            $display("stress%0d = %.12e", i, stress[i] / ($realtime * 1e-9));
        $display("am_model_record_tb: finished at %0.1f ns", $realtime);
        $finish;
    end

endmodule
