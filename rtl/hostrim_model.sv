// Real-number model of hostrim_analog, with trip points, hysteresis and delay that follow the trim code.
`timescale 1ns / 1ps

module hostrim_model (
    input  real        VIN, VREF, VDD,
    input  logic [4:0] D,
    input  logic       TM,
    output logic       OUT
);

    // The parameters of one corner come from tb/model.py. A caller passes -I to a
    // folder that holds hostrim_model_params.svh: the model bench writes one into
    // its run folder, and for the typical corner rtl/hostrim_model_tt.svh is copied
    // under that name (build/model/hostrim_model_params.svh, for example).
    `include "hostrim_model_params.svh"

    localparam real VDD_MIN         = 1.62;   // lowest supply of the specification, V
    localparam real DELAY_OVERDRIVE = 10e-3;  // overdrive of T_RISE and T_FALL, V
    localparam real DELAY_MAX       = 1e9;    // ns, a decision that never comes within a test

    // TRIP POINTS
    function automatic real trip_point(input real reference, input logic [4:0] code, input logic hysteresis);
        real injected;
        // DAC into XA against half-scale into XB
        injected = code[4] * I_BIT4 + code[3] * I_BIT3 + code[2] * I_BIT2
                 + code[1] * I_BIT1 + code[0] * I_BIT0 - I_B;
        // hysteresis current into XB, only while OUT is high and TM low
        if (hysteresis) injected = injected - I_H;
        // atanh law of the pair, with slope 1/GM1 at mid-scale
        return reference + VOS + I_LAW / GM1 * $atanh(injected / I_LAW);
    endfunction

    // DELAY
    function automatic real delay_ns(input real overdrive, input logic rising);
        real delay;
        // power law through the delays at two overdrives
        if (rising) delay = T_RISE * (DELAY_OVERDRIVE / overdrive) ** P_RISE;
        else        delay = T_FALL * (DELAY_OVERDRIVE / overdrive) ** P_FALL;
        return (delay < DELAY_MAX) ? delay : DELAY_MAX;
    endfunction

    // DECISION
    // OUT changes once VIN has stayed past the trip point of its present state
    // for the delay at the present overdrive, counted from the crossing. A later
    // change of VIN moves the decision, so a ramp decides at a growing overdrive.
    real     trip, overdrive;
    realtime crossed, due;
    logic    armed;
    int      ticket;  // the latest scheduled decision
    int      alarm;
    event    settle;

    // The first evaluation waits until every input has its value at time 0.
    initial begin
        OUT    = 1'b0;
        armed  = 1'b0;
        ticket = 0;
        #0 -> settle;
    end

    always @(VIN, VREF, VDD, D, TM, OUT, settle) begin
        ticket = ticket + 1;
        if (VDD < VDD_MIN) begin
            // the buffer holds OUT low until the reference runs
            armed = 1'b0;
            OUT <= 1'b0;
        end else if ($isunknown(D) || $isunknown(TM)) begin
            armed = 1'b0;
            OUT <= 1'bx;
        end else if (OUT !== 1'b0 && OUT !== 1'b1) begin
            // an unknown OUT settles at once to the side of the rising trip point
            armed = 1'b0;
            OUT <= VIN > trip_point(VREF, D, 1'b0);
        end else begin
            trip = trip_point(VREF, D, OUT && !TM);
            overdrive = OUT ? trip - VIN : VIN - trip;
            if (overdrive > 0.0) begin
                if (!armed) crossed = $realtime;
                armed = 1'b1;
                due = crossed + delay_ns(overdrive, !OUT);
                alarm <= #((due > $realtime) ? due - $realtime : 0.0) ticket;
            end else begin
                armed = 1'b0;
            end
        end
    end

    // Earlier alarms carry an older ticket and are ignored.
    always @(alarm)
        if (armed && alarm == ticket) OUT <= !OUT;

endmodule
