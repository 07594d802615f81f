// am_model: real-number model of ankle_mirror
`timescale 1ns / 1ps

// module am_model (
//     input  logic        CLK, RST_N, PD, HOLD,
//     input  logic [3:0]  EN,
//     input  real         VDDA, TEMP_C,
//     output real         IOUT0, IOUT1, IOUT2, IOUT3,
//     output logic [15:0] SEL,
//     output logic [3:0]  PARK, PRE
// );
// IOUT0..3 in amperes into each output's load, VDDA in volts, TEMP_C in degrees Celsius.
// Icarus refuses arrays of real ports, so the outputs are four scalars.

module am_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        HOLD,
    input  logic [3:0]  EN,
    input  real         VDDA,
    input  real         TEMP_C,
    output real         IOUT0,
    output real         IOUT1,
    output real         IOUT2,
    output real         IOUT3,
    output logic [15:0] SEL,
    output logic [3:0]  PARK,
    output logic [3:0]  PRE
);

    // Parameters come from the block runs of tools/am_model.py as plusargs (+am_NAME=value,
    // +am_SHARE5=value); the defaults below are round figures for a smoke run only.

    // reference: IREF = IREF0 (1 + LINE (VDDA - VDDA0)) (1 + TC (T - T0))
    real IREF0     = 5.0e-6;
    real VDDA0     = 3.3;
    real T0        = 27.0;
    real LINE      = 0.0;
    real TC        = 0.0;

    // path: four units' current per IREF, and its own supply and temperature slopes
    real GAIN      = 1.0;
    real GAIN_LINE = 0.0;
    real GAIN_TC   = 0.0;

    // units: relative share error and threshold shift (V, magnitude up is weaker)
    real SHARE [16];
    real DVTH  [16];
    real GM_ID     = 4.5;

    // output cascodes: relative path error, early voltage I x R_OUT
    real PATH  [4];
    real V_EARLY   = 1.0e4;

    // diode load: V_OUT = V_T_LOAD + (V_OUT0 - V_T_LOAD) sqrt(I / I_OUT0)
    real V_OUT0    = 1.0;
    real I_OUT0    = 5.0e-6;
    real V_T_LOAD  = 0.7;

    // power-down release: first order
    real T_SETTLE  = 2.0e-6;
    real T_STEP_NS = 10.0;

    // rotation
    am_seq sequencer (
        .CLK  (CLK),
        .RST_N(RST_N),
        .PD   (PD),
        .HOLD (HOLD),
        .EN   (EN),
        .SEL  (SEL),
        .PARK (PARK),
        .PRE  (PRE)
    );

    // read the parameters
    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({"am_", name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    initial begin
        IREF0     = plusarg("IREF0", IREF0);
        VDDA0     = plusarg("VDDA0", VDDA0);
        T0        = plusarg("T0", T0);
        LINE      = plusarg("LINE", LINE);
        TC        = plusarg("TC", TC);
        GAIN      = plusarg("GAIN", GAIN);
        GAIN_LINE = plusarg("GAIN_LINE", GAIN_LINE);
        GAIN_TC   = plusarg("GAIN_TC", GAIN_TC);
        GM_ID     = plusarg("GM_ID", GM_ID);
        V_EARLY   = plusarg("V_EARLY", V_EARLY);
        V_OUT0    = plusarg("V_OUT0", V_OUT0);
        I_OUT0    = plusarg("I_OUT0", I_OUT0);
        V_T_LOAD  = plusarg("V_T_LOAD", V_T_LOAD);
        T_SETTLE  = plusarg("T_SETTLE", T_SETTLE);
        T_STEP_NS = plusarg("T_STEP_NS", T_STEP_NS);
        for (int i = 0; i < 16; i++) begin
            SHARE[i] = plusarg($sformatf("SHARE%0d", i), 0.0);
            DVTH[i]  = plusarg($sformatf("DVTH%0d", i), 0.0);
        end
        for (int j = 0; j < 4; j++)
            PATH[j] = plusarg($sformatf("PATH%0d", j), 0.0);
    end

    // reference and one unit
    function automatic real iref();
        return IREF0 * (1.0 + LINE * (VDDA - VDDA0)) * (1.0 + TC * (TEMP_C - T0));
    endfunction

    // square law: I ~ (V_ov - dVth)^2 and gm/Id = 2 / V_ov
    function automatic real unit_current(input int i);
        real gain, weaken;
        gain   = GAIN * (1.0 + GAIN_LINE * (VDDA - VDDA0)) * (1.0 + GAIN_TC * (TEMP_C - T0));
        weaken = 1.0 - 0.5 * GM_ID * DVTH[i];
        return iref() / 4.0 * gain * (1.0 + SHARE[i]) * weaken * weaken;
    endfunction

    // the diode load's voltage at a current
    function automatic real load_voltage(input real current);
        return V_T_LOAD + (V_OUT0 - V_T_LOAD) * $sqrt((current > 0.0 ? current : 0.0) / I_OUT0);
    endfunction

    // PD release envelope, 0 in power-down
    real settled;

    initial settled = 1.0;

    always @(posedge PD) settled = 0.0;

    // unit i of group i mod 4 feeds output j while SEL[4 (i mod 4) + j] is high; a parked or
    // pre-charging group has no SEL high, so its units feed no output
    real source [4];
    real out    [4];

    task automatic update();
        real v_out;
        for (int j = 0; j < 4; j++) begin
            source[j] = 0.0;
            for (int i = 0; i < 16; i++)
                if (SEL[4 * (i % 4) + j] === 1'b1)
                    source[j] += unit_current(i);
            source[j] *= settled * (1.0 + PATH[j]);
            if (PD !== 1'b0)
                source[j] = 0.0;

            // output cascode into the load: three fixed-point steps, each a factor R_LOAD / R_OUT closer
            out[j] = source[j];
            for (int n = 0; n < 3; n++) begin
                v_out  = load_voltage(out[j]);
                out[j] = source[j] * (1.0 - (v_out - V_OUT0) / V_EARLY);
            end
        end
        IOUT0 = out[0];
        IOUT1 = out[1];
        IOUT2 = out[2];
        IOUT3 = out[3];
    endtask

    // settle and refresh every T_STEP_NS, and at once on every select or power-down edge
    initial begin
        #0 update();
        forever begin
            #(T_STEP_NS);
            if (PD === 1'b0 && settled < 1.0) begin
                settled = 1.0 - (1.0 - settled) * $exp(-T_STEP_NS * 1e-9 / T_SETTLE);
                if (1.0 - settled < 1e-9)
                    settled = 1.0;
            end
            update();
        end
    end

    always @(SEL or PD) update();

endmodule
