// Trip points and delays of hostrim_model, found as the transistor benches find them.
`timescale 1ns / 1ps

module hostrim_model_tb;

    localparam real SPAN   = 0.1;  // search window either side of VREF, V
    localparam int  STEPS  = 30;   // bisection steps, to 0.2 nV
    localparam real SETTLE = 1e7;  // ns at each level, far beyond the delay at 1 nV

    real        vin, vref, vdd;
    logic [4:0] code;
    logic       tm;
    wire        out;

    hostrim_model dut (.VIN(vin), .VREF(vref), .VDD(vdd), .D(code), .TM(tm), .OUT(out));

    // LEVEL
    // OUT at one VIN, after VIN has been far enough to set the other state.
    task automatic probe(input real level, input logic from_high, output logic decided);
        vin = from_high ? vref + 2 * SPAN : vref - 2 * SPAN;
        #(SETTLE);
        if (out !== from_high) $fatal(1, "OUT did not reach %b before a probe", from_high);
        vin = level;
        #(SETTLE);
        if ($isunknown(out)) $fatal(1, "OUT is unknown at %f V", level);
        decided = (out !== from_high);
    endtask

    // BISECTION
    // The rising trip point in test mode, as the channel's trip points are
    // taken, and the falling one in normal mode.
    task automatic trip_point(input logic rising, output real trip);
        real  low, high, middle;
        logic decided;
        low = vref - SPAN;
        high = vref + SPAN;
        repeat (STEPS) begin
            middle = (low + high) / 2;
            probe(middle, !rising, decided);
            if (decided == rising) high = middle;
            else low = middle;
        end
        trip = (low + high) / 2;
        if (trip < vref - 0.99 * SPAN || trip > vref + 0.99 * SPAN)
            $fatal(1, "no trip point within %f V of VREF at code %0d", SPAN, code);
    endtask

    // DELAY
    // A step from 30 mV beyond the other trip point to 10 mV past this one.
    task automatic delay(input logic rising, input real rise, input real fall, output real delay_ns);
        realtime start;
        vin = rising ? fall - 30e-3 : rise + 30e-3;
        #(SETTLE);
        if (out !== !rising) $fatal(1, "OUT did not settle before a step");
        start = $realtime;
        vin = rising ? rise + 10e-3 : fall - 10e-3;
        wait (out === rising);
        delay_ns = $realtime - start;
    endtask

    int  codes[9] = '{0, 4, 8, 12, 16, 20, 24, 28, 31};
    int  edge_codes[3] = '{0, 16, 31};
    real rise, fall, tpd_rise, tpd_fall;

    initial begin
        if (!$value$plusargs("vref=%f", vref) || !$value$plusargs("vdd=%f", vdd))
            $fatal(1, "give +vref= and +vdd=");
        vin = vref;
        code = 5'd16;
        tm = 1'b1;
        #(SETTLE);

        // RISING TRIP POINTS, TEST MODE
        foreach (codes[index]) begin
            code = codes[index];
            trip_point(1'b1, rise);
            $display("model_rise_v_c%0d = %.9e", codes[index], rise - vref);
        end

        // FALLING TRIP POINTS AND DELAYS, NORMAL MODE
        foreach (edge_codes[index]) begin
            code = edge_codes[index];
            tm = 1'b1;
            trip_point(1'b1, rise);
            tm = 1'b0;
            trip_point(1'b0, fall);
            delay(1'b1, rise, fall, tpd_rise);
            delay(1'b0, rise, fall, tpd_fall);
            $display("model_fall_v_c%0d = %.9e", edge_codes[index], fall - vref);
            $display("model_tpd_rise_ns_c%0d = %.6f", edge_codes[index], tpd_rise);
            $display("model_tpd_fall_ns_c%0d = %.6f", edge_codes[index], tpd_fall);
        end
        $display("model_done = 1");
        $finish;
    end

endmodule
