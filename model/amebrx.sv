`timescale 1ns/1ps

// measured defaults, written by make model-defaults; compile with -I model
`include "amebrx_defaults.svh"

module amebrx #(
    // fixed time step, ns
    parameter real STEP_NS         = 0.01,

    // front end
    parameter real ZT_OHM          = `AMEBRX_ZT_OHM,          // tia_out - tia_ref per ampere into pd
    parameter real TIA_BW_HZ       = `AMEBRX_TIA_BW_HZ,
    parameter real TIA_OFFSET_V    = `AMEBRX_TIA_OFFSET_V,    // tia_out - tia_ref, dark, at the middle of the trim range
    parameter real DAC_UNIT_A      = `AMEBRX_DAC_UNIT_A,
    parameter real LS_GAIN         = `AMEBRX_LS_GAIN,
    parameter real LS_OFFSET_V     = `AMEBRX_LS_OFFSET_V,     // ls_p - ls_n with the detectors in reset and a balanced front end

    // limiter, three inverting stages, each g x / (1 + |g x / L|^p)^(1/p)
    parameter real STAGE1_GAIN     = `AMEBRX_STAGE1_GAIN,
    parameter real STAGE2_GAIN     = `AMEBRX_STAGE2_GAIN,
    parameter real STAGE3_GAIN     = `AMEBRX_STAGE3_GAIN,
    parameter real STAGE1_LIMIT_V  = `AMEBRX_STAGE1_LIMIT_V,  // limited differential output
    parameter real STAGE2_LIMIT_V  = `AMEBRX_STAGE2_LIMIT_V,
    parameter real STAGE3_LIMIT_V  = `AMEBRX_STAGE3_LIMIT_V,
    parameter real STAGE1_SHAPE    = `AMEBRX_STAGE1_SHAPE,
    parameter real STAGE2_SHAPE    = `AMEBRX_STAGE2_SHAPE,
    parameter real STAGE3_SHAPE    = `AMEBRX_STAGE3_SHAPE,
    parameter real STAGE1_BW_HZ    = `AMEBRX_STAGE1_BW_HZ,
    parameter real STAGE2_BW_HZ    = `AMEBRX_STAGE2_BW_HZ,
    parameter real STAGE3_BW_HZ    = `AMEBRX_STAGE3_BW_HZ,
    parameter real LIM_CM_V        = `AMEBRX_LIM_CM_V,        // dark common mode of lim_outp and lim_outn

    // peak detectors: each follower's channel as i = IS q^2 into its source node, with
    // q = ln(1 + exp((v_g - (1 + body) v_s - VT) / (2 n Ut))), then R_pk to C_pk; the
    // source couples to the gate through C_off + C_span q^power
    parameter real PEAK_R_OHM      = `AMEBRX_PEAK_R_OHM,
    parameter real FOLLOWER_VT_V   = `AMEBRX_FOLLOWER_VT_V,
    parameter real FOLLOWER_BODY   = `AMEBRX_FOLLOWER_BODY,
    parameter real FOLLOWER_NUT_V  = `AMEBRX_FOLLOWER_NUT_V,  // n Ut
    parameter real FOLLOWER_IS_A   = `AMEBRX_FOLLOWER_IS_A,
    parameter real SOURCE_C_F      = `AMEBRX_SOURCE_C_F,      // source node to ground
    parameter real GATE_C_OFF_F    = `AMEBRX_GATE_C_OFF_F,
    parameter real GATE_C_SPAN_F   = `AMEBRX_GATE_C_SPAN_F,
    parameter real GATE_C_POWER    = `AMEBRX_GATE_C_POWER,
    parameter real PEAK_C_F        = `AMEBRX_PEAK_C_F,        // each detector node to ground
    parameter real PEAK_COUPLING_F = `AMEBRX_PEAK_COUPLING_F, // between the two, through A_f's gates and tail
    parameter real DISCHARGE_A     = `AMEBRX_DISCHARGE_A,
    parameter real RESET_V         = `AMEBRX_RESET_V,

    // A_f, ls shift against vpk_p - vpk_n, limited as a stage
    parameter real AF_GAIN         = `AMEBRX_AF_GAIN,
    parameter real AF_LIMIT_V      = `AMEBRX_AF_LIMIT_V,
    parameter real AF_SHAPE        = `AMEBRX_AF_SHAPE,
    parameter real AF_BW_HZ        = `AMEBRX_AF_BW_HZ,

    // slicer
    parameter real SLICER_OFFSET_V = `AMEBRX_SLICER_OFFSET_V, // at lim_outp - lim_outn
    parameter real SLICER_BAND_V   = `AMEBRX_SLICER_BAND_V,   // dead band, both trip points apart
    parameter real SLICER_DELAY_NS = `AMEBRX_SLICER_DELAY_NS,

    // supplies and start-up
    parameter real BIAS_START_NS   = `AMEBRX_BIAS_START_NS,
    parameter real IDD_ACTIVE_A    = `AMEBRX_IDD_ACTIVE_A,
    parameter real IDD_DOWN_A      = `AMEBRX_IDD_DOWN_A,

    // the specification's test offset, in series with the limiter's negative input
    parameter real LIM_OFFSET_V    = 0.0
) (
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd,
    input  real        pd,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim_force,
    input  logic [4:0] trim_in,
    output logic       dout,
    output logic       acquire,
    output logic       ready,
    output logic [4:0] trim
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = STEP_NS * 1.0e-9;

    // one pole per block, exact for a held input over one step
    localparam real TIA_K    = 1.0 - $exp(-2.0 * PI * TIA_BW_HZ * STEP_S);
    localparam real STAGE1_K = 1.0 - $exp(-2.0 * PI * STAGE1_BW_HZ * STEP_S);
    localparam real STAGE2_K = 1.0 - $exp(-2.0 * PI * STAGE2_BW_HZ * STEP_S);
    localparam real STAGE3_K = 1.0 - $exp(-2.0 * PI * STAGE3_BW_HZ * STEP_S);
    localparam real AF_K     = 1.0 - $exp(-2.0 * PI * AF_BW_HZ * STEP_S);
    localparam int  SLICER_DELAY_STEPS = int'(SLICER_DELAY_NS / STEP_NS);
    localparam int  DELAY_STEPS_MAX = 1024;

    // sequencer, as it is built
    logic       pdn, pk_rst;
    logic [4:0] code;

    amebrx_seq sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .en         (en),
        .dout       (dout),
        .trim_force (trim_force),
        .trim_in    (trim_in),
        .pdn        (pdn),
        .pk_rst     (pk_rst),
        .acquire    (acquire),
        .ready      (ready),
        .code       (code),
        .trim       (trim)
    );

    // channel state, in volts
    real tia_diff;       // tia_out - tia_ref
    real shift;          // A_f's part of ls_p - ls_n
    real ls_diff;        // ls_p - ls_n
    real lim_in;         // at the limiter pair, offset included
    real stage1, stage2, lim_diff;
    real lim_outp, lim_outn;
    real vpk_p, vpk_n;
    real source_p, source_n;     // follower sources, at the far end of R_pk
    real gate_p, gate_n;         // follower gates one step ago

    // step variables
    real input_current, target;
    real charge_p, charge_n, peak_sum, peak_difference;
    real gate_step_p, gate_step_n, resistor_p, resistor_n;
    real charge_q_p, charge_q_n, coupling_p, coupling_n;
    real idd;            // vdda and vddd current, A
    real time_on;        // ns since pdn was released
    logic powered;

    // slicer state
    logic decision;
    logic [DELAY_STEPS_MAX - 1:0] delay_line;

    // normalised inversion charge at the follower's source
    function automatic real channel_charge(input real gate, input real source);
        real x;
        x = (gate - (1.0 + FOLLOWER_BODY) * source - FOLLOWER_VT_V) / (2.0 * FOLLOWER_NUT_V);
        if (x > 40.0)
            channel_charge = x;
        else if (x < -40.0)
            channel_charge = 0.0;
        else
            channel_charge = $ln(1.0 + $exp(x));
    endfunction

    function automatic real gate_coupling(input real charge);
        gate_coupling = GATE_C_OFF_F + GATE_C_SPAN_F * $pow(charge, GATE_C_POWER);
    endfunction

    function automatic real limit(input real value, input real gain, input real swing, input real shape);
        real linear;
        linear = gain * value;
        limit = linear / $pow(1.0 + $pow((linear < 0.0 ? -linear : linear) / swing, shape), 1.0 / shape);
    endfunction

    // rest state in power-down
    task automatic rest();
        tia_diff   = 0.0;
        shift      = 0.0;
        ls_diff    = 0.0;
        lim_in     = 0.0;
        stage1     = 0.0;
        stage2     = 0.0;
        lim_diff   = 0.0;
        lim_outp   = 0.0;
        lim_outn   = 0.0;
        gate_p     = 0.0;
        gate_n     = 0.0;
        vpk_p      = 0.0;
        vpk_n      = 0.0;
        source_p   = 0.0;
        source_n   = 0.0;
        decision   = 1'b0;
        delay_line = '0;
        dout       = 1'b0;
        idd        = powered ? IDD_DOWN_A : 0.0;
    endtask

    initial begin
        if (SLICER_DELAY_STEPS >= DELAY_STEPS_MAX)
            $fatal(1, "amebrx: slicer delay of %0d steps, at most %0d", SLICER_DELAY_STEPS, DELAY_STEPS_MAX - 1);
        time_on = 0.0;
        powered = 1'b0;
        rest();
    end

    // Channel steps fall half a step off the testbench's grid, so that no step
    // coincides with a clock edge and both simulators see the same order.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            powered = (vdda - vssa > 0.9) && (vddd - vssd > 0.9);
            if (!powered || pdn !== 1'b0) begin
                time_on = 0.0;
                rest();
            end else begin
                time_on = time_on + STEP_NS;

                // tia and trim dac, a code above the middle sinks more from the signal side
                input_current = pd - DAC_UNIT_A * (2.0 * real'(code) - 31.0);
                target = TIA_OFFSET_V - ZT_OHM * input_current;
                tia_diff = tia_diff + TIA_K * (target - tia_diff);

                // level shifter with A_f
                target = limit(vpk_p - vpk_n, AF_GAIN, AF_LIMIT_V, AF_SHAPE);
                shift = shift + AF_K * (target - shift);
                ls_diff = LS_GAIN * tia_diff + LS_OFFSET_V + shift;
                lim_in = ls_diff - LIM_OFFSET_V;

                // limiter
                stage1 = stage1 + STAGE1_K * (-limit(lim_in, STAGE1_GAIN, STAGE1_LIMIT_V, STAGE1_SHAPE) - stage1);
                stage2 = stage2 + STAGE2_K * (-limit(stage1, STAGE2_GAIN, STAGE2_LIMIT_V, STAGE2_SHAPE) - stage2);
                lim_diff = lim_diff + STAGE3_K * (-limit(stage2, STAGE3_GAIN, STAGE3_LIMIT_V, STAGE3_SHAPE) - lim_diff);
                lim_outp = LIM_CM_V + 0.5 * lim_diff;
                lim_outn = LIM_CM_V - 0.5 * lim_diff;

                // peak detectors
                gate_step_p = lim_outp - gate_p;
                gate_step_n = lim_outn - gate_n;
                gate_p = lim_outp;
                gate_n = lim_outn;
                resistor_p = (source_p - vpk_p) / PEAK_R_OHM;
                resistor_n = (source_n - vpk_n) / PEAK_R_OHM;
                charge_q_p = channel_charge(lim_outp, source_p);
                charge_q_n = channel_charge(lim_outn, source_n);
                coupling_p = gate_coupling(charge_q_p);
                coupling_n = gate_coupling(charge_q_n);
                source_p = source_p + (STEP_S * (FOLLOWER_IS_A * charge_q_p * charge_q_p - resistor_p)
                                       + coupling_p * gate_step_p) / (SOURCE_C_F + coupling_p);
                source_n = source_n + (STEP_S * (FOLLOWER_IS_A * charge_q_n * charge_q_n - resistor_n)
                                       + coupling_n * gate_step_n) / (SOURCE_C_F + coupling_n);
                if (pk_rst !== 1'b0) begin
                    vpk_p = RESET_V;
                    vpk_n = RESET_V;
                end else begin
                    charge_p = resistor_p - DISCHARGE_A;
                    charge_n = resistor_n - DISCHARGE_A;
                    peak_sum = vpk_p + vpk_n + STEP_S * (charge_p + charge_n) / PEAK_C_F;
                    peak_difference = vpk_p - vpk_n
                                      + STEP_S * (charge_p - charge_n) / (PEAK_C_F + 2.0 * PEAK_COUPLING_F);
                    vpk_p = 0.5 * (peak_sum + peak_difference);
                    vpk_n = 0.5 * (peak_sum - peak_difference);
                end

                // slicer, symmetric dead band about its offset
                if (time_on < BIAS_START_NS) begin
                    decision = 1'b0;
                end else if (lim_diff - SLICER_OFFSET_V > 0.5 * SLICER_BAND_V) begin
                    decision = 1'b1;
                end else if (lim_diff - SLICER_OFFSET_V < -0.5 * SLICER_BAND_V) begin
                    decision = 1'b0;
                end
                delay_line = {delay_line[DELAY_STEPS_MAX - 2:0], decision};
                dout = (SLICER_DELAY_STEPS > 0) ? delay_line[SLICER_DELAY_STEPS - 1] : decision;

                idd = IDD_ACTIVE_A;
            end
            #(STEP_NS);
        end
    end

endmodule
