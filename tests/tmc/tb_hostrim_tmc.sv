`timescale 1ns / 1ps

module tb_hostrim_tmc;

    // SETTINGS
    parameter int  W      = 64;
    parameter real PERIOD = 1000.0;                     // ns, 1 MHz TCK
    parameter real SETTLE = (W - 2) * PERIOD - 100.0;   // ns, comparator delay

    localparam int  FIRST_TRIAL = 3;
    localparam int  FIRST_TDO   = FIRST_TRIAL + 5 * W;
    localparam int  LAST_CYCLE  = FIRST_TDO + 80;
    localparam real VREF        = 1100.0;               // mV
    localparam real LSB         = 1.05;                 // mV

    logic       TCK  = 1'b0;
    logic       TM   = 1'b0;
    logic       OUT;
    logic [4:0] TRIM = 5'd9;
    logic [4:0] D;
    logic       TDO;

    int      passed = 0;
    int      failed = 0;
    int      cycle  = 0;   // TCK rising edges since TM rose
    real     vin    = 0.0;
    realtime changed_at = 0.0;

    hostrim_tmc #(.W(W)) dut (.*);

    // CLOCK AND CYCLE COUNT
    always #(PERIOD / 2.0) TCK = ~TCK;

    always @(posedge TCK) cycle <= TM ? cycle + 1 : 0;

    // COMPARATOR MODEL
    // Trip points rise with the code and bow at the ends like the atanh law.
    function automatic real trip(input int code);
        real x;
        x = code - 16;
        return VREF + LSB * x + 0.0005 * x * x * x;
    endfunction

    function automatic bit last_two_cycles(input int n);
        return n >= FIRST_TRIAL && n < FIRST_TDO && (n - FIRST_TRIAL) % W >= W - 2;
    endfunction

    // OUT is unknown for SETTLE after every change of D or VIN, and again in
    // the last two cycles of every trial. A decision taken on OUT from before
    // its trial code, or on a sample less than two cycles old, then shows up
    // as an unknown code.
    always @(D, vin) changed_at = $realtime;

    initial begin
        #(PERIOD / 4.0 + 5.0);   // off the TCK edges
        forever begin
            if ($isunknown(D) || $realtime - changed_at < SETTLE) OUT = 1'bx;
            else if (TM && last_two_cycles(cycle))               OUT = 1'bx;
            else                                                 OUT = vin > trip(D);
            #10;
        end
    end

    // CHECKS
    task automatic check(input bit condition, input string name, input real level);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at VIN = %.4f mV", name, level);
        end
    endtask

    function automatic int best_code(input real level);
        best_code = 0;
        for (int code = 0; code < 32; code++)
            if (level > trip(code)) best_code = code;
    endfunction

    // Trial code of a bit, from the bits of the best code above it.
    function automatic logic [4:0] trial_code(input int best, input int bit_index);
        logic [4:0] above;
        above = 5'(best) & ~((5'd1 << (bit_index + 1)) - 5'd1);
        return above | (5'd1 << bit_index);
    endfunction

    function automatic logic [4:0] expected_d(input int best, input int n);
        int trial;
        if (n < FIRST_TRIAL)  return 5'd0;
        if (n >= FIRST_TDO)   return 5'(best);
        trial = (n - FIRST_TRIAL) / W;
        return trial_code(best, 4 - trial);
    endfunction

    function automatic logic expected_tdo(input int best, input int n);
        if (n < FIRST_TDO || n > FIRST_TDO + 4) return 1'b0;
        return best[4 - (n - FIRST_TDO)];
    endfunction

    // SEARCH
    task automatic search(input real level, input logic [4:0] trim_code, input int abort_at);
        int         best;
        int         d_errors;
        int         tdo_errors;
        int         unknowns;
        logic [4:0] serial;

        @(negedge TCK);
        TM   = 1'b0;
        TRIM = trim_code;
        vin  = level;
        #1;
        check(D === trim_code && TDO === 1'b0, "normal mode outputs", level);
        repeat (4) @(negedge TCK);
        check(D === trim_code && TDO === 1'b0, "normal mode held", level);

        best       = best_code(level);
        d_errors   = 0;
        tdo_errors = 0;
        unknowns   = 0;
        serial     = 'x;

        TM = 1'b1;
        for (int n = 1; n <= LAST_CYCLE; n++) begin
            @(negedge TCK);
            if (cycle != n) $fatal(1, "cycle count lost at %0d", n);
            if ($isunknown({D, TDO})) unknowns++;
            if (D !== expected_d(best, n)) d_errors++;
            if (TDO !== expected_tdo(best, n)) tdo_errors++;
            if (n >= FIRST_TDO && n <= FIRST_TDO + 4) serial[4 - (n - FIRST_TDO)] = TDO;

            if (n == abort_at) begin
                TM = 1'b0;
                #1;
                check(D === trim_code && TDO === 1'b0, "abort to normal mode", level);
                break;
            end
        end

        if (abort_at == 0) begin
            check(unknowns == 0, "outputs known in test mode", level);
            check(d_errors == 0, "D trial sequence", level);
            check(tdo_errors == 0, "TDO sequence", level);
            check(D === 5'(best), "found code on D", level);
            check(serial === 5'(best), "code read from TDO", level);
            if (D !== 5'(best) || serial !== 5'(best))
                $display("     best %0d, D %0d, TDO %0d", best, D, serial);
        end
    endtask

    // SEQUENCE
    initial begin
        real level;

        // Power-up with TM low and no TCK edge yet
        #1;
        check(D === TRIM && TDO === 1'b0, "outputs at power-up", 0.0);

        // D follows TRIM
        for (int code = 0; code < 32; code += 5) begin
            TRIM = 5'(code);
            #1;
            check(D === TRIM && TDO === 1'b0, "D follows TRIM", 0.0);
        end
        TRIM = 5'd31;
        #1;
        check(D === 5'd31 && TDO === 1'b0, "D follows TRIM", 0.0);

        // Ends and exact trip points
        search(trip(0) - 3.0, 5'd16, 0);
        search(trip(0), 5'd16, 0);
        search(trip(31), 5'd0, 0);
        search(trip(31) + 3.0, 5'd0, 0);
        search(trip(16), 5'd31, 0);

        // Aborted search, then a full one
        search(trip(21) + 0.5 * LSB, 5'd4, 150);
        search(trip(21) + 0.05 * LSB, 5'd4, 0);
        search(trip(21) - 0.05 * LSB, 5'd4, 0);

        // Every code at half a step above its trip point
        for (int code = 0; code < 32; code++) begin
            level = code < 31 ? (trip(code) + trip(code + 1)) / 2.0 : trip(31) + 0.5 * LSB;
            search(level, 5'(31 - code), 0);
        end

        // Back to normal mode
        @(negedge TCK);
        TM   = 1'b0;
        TRIM = 5'd13;
        #1;
        check(D === 5'd13 && TDO === 1'b0, "normal mode after search", 0.0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "hostrim_tmc testbench failed");
        $finish;
    end

endmodule
