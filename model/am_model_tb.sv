// am_model_tb: the model under func's inputs
`timescale 1ns / 1ps

module am_model_tb;

    // bench settings: +vdda, +temp, +stop_ns, +en, +pd_ns (PD high from 0 to then), +wave
    real    vdda    = 3.3;
    real    temp_c  = 27.0;
    real    stop_ns = 8600.0;
    real    pd_ns   = 0.0;
    real    step_ns = 5.0;
    integer en_bits = 15;
    string  wave    = "model_wave.txt";

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd    = 1'b0;
    logic        hold  = 1'b0;
    logic [3:0]  en;
    real         iout0, iout1, iout2, iout3;
    logic [15:0] sel;
    logic [3:0]  park, pre;

    am_model dut (
        .CLK(clk), .RST_N(rst_n), .PD(pd), .HOLD(hold), .EN(en),
        .VDDA(vdda), .TEMP_C(temp_c),
        .IOUT0(iout0), .IOUT1(iout1), .IOUT2(iout2), .IOUT3(iout3),
        .SEL(sel), .PARK(park), .PRE(pre)
    );

    initial begin
        void'($value$plusargs("vdda=%f", vdda));
        void'($value$plusargs("temp=%f", temp_c));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("pd_ns=%f", pd_ns));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("en=%d", en_bits));
        void'($value$plusargs("wave=%s", wave));
        en = en_bits[3:0];
        pd = pd_ns > 0.0;
    end

    // 1 MHz clock, first rising edge at 0.5 us; reset released at 0.2 us, as func
    always #500 clk = ~clk;
    // a reset edge needs a level before it: low from 0.1 ns
    initial begin
        #0.1 rst_n = 1'b0;
        #199.9 rst_n = 1'b1;
    end
    initial #1 if (pd_ns > 0.0) #(pd_ns - 1.0) pd = 1'b0;

    // waveform in ngspice's wrdata layout: a header, then one row per sample
    integer fd;
    initial begin
        #0.001;
        fd = $fopen(wave, "w");
        if (fd == 0) begin
            $display("am_model_tb: cannot write %s", wave);
            $finish;
        end
        $fdisplay(fd, "time clk iout0 iout1 iout2 iout3");
        forever begin
            $fdisplay(fd, "%.9e %.3f %.9e %.9e %.9e %.9e", $realtime * 1e-9, clk ? 1.2 : 0.0,
                      iout0, iout1, iout2, iout3);
            #(step_ns);
        end
    end

    initial begin
        #1;
        #(stop_ns - 1.0);
        $fclose(fd);
        $display("am_model_tb: finished at %0.1f ns", $realtime);
        $finish;
    end

endmodule
