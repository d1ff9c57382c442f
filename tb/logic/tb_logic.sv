`timescale 1ns / 1ps

module tb_logic;

    // SETTINGS
    parameter int W = 64;

    localparam real PERIOD      = 1000.0;           // ns, 1 MHz TCK
    localparam real VDD_LEVEL   = 1.8;
    localparam real VREF_LEVEL  = 1.1;
    localparam int  CODES       = 32;
    localparam int  FIRST_TRIAL = 3;
    localparam int  FIRST_TDO   = FIRST_TRIAL + 5 * W;
    localparam int  LAST_CYCLE  = FIRST_TDO + 12;
    localparam real NEAR        = 0.1e-3;           // V, beside a trip point
    localparam real CLOSE       = 0.25e-3;          // V, beside the trip points of the large steps
    localparam real FAR         = 20e-3;            // V, outside the trim range
    localparam real SPAN        = 0.1;              // V, bisection interval either side of VREF
    localparam int  STEPS       = 32;               // bisection steps, 47 pV at the end
    localparam real PROBE_RESET = 10_000.0;         // ns with OUT driven low before a step
    localparam real PROBE_WAIT  = 100_000.0;        // ns a bisection step

    logic       TCK  = 1'b0;
    logic       TM   = 1'b0;
    logic       OUT;
    logic [4:0] TRIM = 5'd16;
    logic [4:0] D;
    logic       TDO;

    real vin  = VREF_LEVEL;
    real vref = VREF_LEVEL;
    real vdd  = VDD_LEVEL;

    hostrim_tmc #(.W(W)) controller (.TCK, .TM, .OUT, .TRIM, .D, .TDO);
    hostrim_model channel (.VIN(vin), .VREF(vref), .VDD(vdd), .D, .TM, .OUT);

    // A second model in test mode gives the trip points by bisection.
    real        probe_vin = VREF_LEVEL;
    logic [4:0] probe_code = 5'd16;
    logic       probe_out;

    hostrim_model probe (.VIN(probe_vin), .VREF(vref), .VDD(vdd), .D(probe_code), .TM(1'b1), .OUT(probe_out));

    int  checks   = 0;
    int  failures = 0;
    real trip [CODES];

    // CLOCK
    // TCK rises at odd multiples of half a period, so an output change can be
    // placed against the rising edges by its time alone.
    always #(PERIOD / 2.0) TCK = ~TCK;

    function automatic bit on_rising_edge(input realtime moment);
        return moment - PERIOD * $floor(moment / PERIOD) == PERIOD / 2.0;
    endfunction

    // OUTPUT TIMING
    // In test mode D and TDO may change only on a rising TCK edge or with TM.
    realtime tm_changed_at = 0.0;
    int      off_edge = 0;

    task automatic set_tm(input logic level);
        tm_changed_at = $realtime;
        TM = level;
    endtask

    always @(D, TDO)
        if (TM === 1'b1 && $realtime != tm_changed_at && !on_rising_edge($realtime))
            off_edge++;

    // CHECKS
    task automatic check(input bit condition, input string text);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", text);
        end
    endtask

    function automatic string at(input real level);
        return $sformatf("VIN %.4f mV from VREF", (level - VREF_LEVEL) * 1e3);
    endfunction

    // MODEL TRIP POINTS
    task automatic characterise;
        real low, high, middle;

        for (int code = 0; code < CODES; code++) begin
            probe_code = 5'(code);
            low  = VREF_LEVEL - SPAN;
            high = VREF_LEVEL + SPAN;
            probe_vin = low;
            #(PROBE_WAIT);
            check(probe_out === 1'b0, $sformatf("model OUT not low %.0f mV below VREF at code %0d", SPAN * 1e3, code));
            probe_vin = high;
            #(PROBE_WAIT);
            check(probe_out === 1'b1, $sformatf("model OUT not high %.0f mV above VREF at code %0d", SPAN * 1e3, code));

            // Every step starts from OUT low, so the result is the rising trip
            // point whatever the last step left.
            repeat (STEPS) begin
                middle = (low + high) / 2.0;
                probe_vin = VREF_LEVEL - SPAN;
                #(PROBE_RESET);
                probe_vin = middle;
                #(PROBE_WAIT);
                if (probe_out === 1'b1) high = middle;
                else                    low  = middle;
            end
            trip[code] = high;
        end

        foreach (trip[code])
            $display("     trip point of code %0d: %.4f mV from VREF", code, (trip[code] - VREF_LEVEL) * 1e3);
        for (int code = 1; code < CODES; code++)
            check(trip[code] > trip[code - 1], $sformatf("model trip point of code %0d not above code %0d", code, code - 1));
    endtask

    // EXPECTED CODES
    // The best code is the highest one whose rising trip point is at or below VIN.
    function automatic logic [4:0] best_code(input real level);
        best_code = 5'd0;
        for (int code = 0; code < CODES; code++)
            if (trip[code] <= level) best_code = 5'(code);
    endfunction

    // Successive approximation as the capture edges see VIN, which moves to
    // next_level 100 ns after edge move_at.
    function automatic logic [4:0] search_code(input real level, input real next_level, input int move_at);
        logic [4:0] trial;
        real        seen;
        search_code = 5'd0;
        for (int index = 4; index >= 0; index--) begin
            trial = search_code | (5'd1 << index);
            seen  = 1 + W * (5 - index) > move_at ? next_level : level;
            if (seen >= trip[trial]) search_code = trial;
        end
    endfunction

    function automatic logic [4:0] expected_d(input logic [4:0] code, input int n);
        int index;
        logic [4:0] above;
        if (n < FIRST_TRIAL) return 5'd0;
        if (n >= FIRST_TDO)  return code;
        index = 4 - (n - FIRST_TRIAL) / W;
        above = code & ~((5'd1 << (index + 1)) - 5'd1);
        return above | (5'd1 << index);
    endfunction

    function automatic logic expected_tdo(input logic [4:0] code, input int n);
        if (n < FIRST_TDO || n > FIRST_TDO + 4) return 1'b0;
        return code[4 - (n - FIRST_TDO)];
    endfunction

    // SEARCH
    // Runs one search from TM rising on a falling TCK edge, or 100 ns before
    // edge 1 on a restart, and checks every cycle against the cycle table.
    // VIN moves to next_level 100 ns after edge move_at (never when move_at
    // is 0). A search that stops at drop_at leaves TM low.
    task automatic search(input string name, input bit restart, input real level, input real next_level,
                          input int move_at, input logic [4:0] expected, input logic [4:0] lowest,
                          input int drop_at, output logic [4:0] found);
        logic [4:0] reference;
        logic [4:0] serial;
        logic [4:0] seen_d [LAST_CYCLE + 1];
        logic       seen_tdo [LAST_CYCLE + 1];
        int         last;
        int         bad_d;
        int         bad_tdo;
        int         first_off_edge;

        vin = level;
        if (restart) begin
            #300;
        end else begin
            @(negedge TCK);
            if (TM !== 1'b0) set_tm(1'b0);
            #1;
            check(D === TRIM && TDO === 1'b0, {name, ": normal mode before the search, ", at(level)});
            @(negedge TCK);
        end

        first_off_edge = off_edge;
        set_tm(1'b1);
        #1;
        check(D === 5'd0 && TDO === 1'b0, {name, ": D and TDO 0 as TM rises"});

        last = drop_at == 0 ? LAST_CYCLE : drop_at;
        for (int n = 1; n <= last; n++) begin
            @(posedge TCK);
            if (n == move_at) #100 vin = next_level;
            @(negedge TCK);
            seen_d[n]   = D;
            seen_tdo[n] = TDO;
        end

        found = D;
        serial = {seen_tdo[FIRST_TDO], seen_tdo[FIRST_TDO + 1], seen_tdo[FIRST_TDO + 2],
                  seen_tdo[FIRST_TDO + 3], seen_tdo[FIRST_TDO + 4]};

        // The sequence is checked against the expected code, or against the
        // found one where VIN sits on a trip point and either neighbour is right.
        reference = expected;
        if (drop_at == 0 && !$isunknown(found) && found >= lowest && found <= expected) reference = found;

        bad_d   = 0;
        bad_tdo = 0;
        for (int n = 1; n <= last; n++) begin
            if (seen_d[n] !== expected_d(reference, n)) begin
                if (bad_d == 0) $display("     %s: D %b in cycle %0d, expected %b", name, seen_d[n], n, expected_d(reference, n));
                bad_d++;
            end
            if (seen_tdo[n] !== expected_tdo(reference, n)) begin
                if (bad_tdo == 0) $display("     %s: TDO %b in cycle %0d, expected %b", name, seen_tdo[n], n, expected_tdo(reference, n));
                bad_tdo++;
            end
        end
        check(bad_d == 0, $sformatf("%s: D off the cycle table in %0d cycles, %s", name, bad_d, at(level)));
        check(bad_tdo == 0, $sformatf("%s: TDO off the cycle table in %0d cycles, %s", name, bad_tdo, at(level)));
        check(off_edge == first_off_edge, $sformatf("%s: D or TDO changed off a rising TCK edge %0d times", name, off_edge - first_off_edge));

        if (drop_at == 0) begin
            check(!$isunknown(found) && found >= lowest && found <= expected,
                  $sformatf("%s: found code %0d on D, best code %0d, %s", name, found, expected, at(level)));
            check(serial === found, $sformatf("%s: code %b read from TDO, %0d on D", name, serial, found));
        end else begin
            #100 set_tm(1'b0);
            #1;
            check(D === TRIM && TDO === 1'b0, $sformatf("%s: normal mode as TM falls in cycle %0d", name, drop_at));
        end
    endtask

    task automatic full(input string name, input real level);
        logic [4:0] found;
        search(name, 1'b0, level, level, 0, best_code(level), best_code(level), 0, found);
    endtask

    // A level on a trip point may give that code or the one below.
    task automatic on_trip(input string name, input int code);
        logic [4:0] found;
        search(name, 1'b0, trip[code], trip[code], 0, 5'(code), 5'(code > 0 ? code - 1 : 0), 0, found);
    endtask

    task automatic moved(input string name, input real level, input real next_level, input int move_at);
        logic [4:0] expected;
        logic [4:0] found;
        expected = search_code(level, next_level, move_at);
        search(name, 1'b0, level, next_level, move_at, expected, expected, 0, found);
    endtask

    // TM falls in cycle drop_at, 100 ns after the falling edge. It rises
    // again 100 ns before the next rising edge when low_cycles is 0, so the
    // falling TM alone resets the controller, or at a falling edge after
    // low_cycles more edges. The new search at next_level must start from
    // the first row of the cycle table.
    task automatic aborted(input string name, input real level, input real next_level, input int drop_at, input int low_cycles);
        logic [4:0] found;
        logic [4:0] expected;
        search({name, ", first search"}, 1'b0, level, level, 0, best_code(level), best_code(level), drop_at, found);
        expected = best_code(next_level);
        if (low_cycles == 0) begin
            search({name, ", new search"}, 1'b1, next_level, next_level, 0, expected, expected, 0, found);
        end else begin
            repeat (low_cycles) @(posedge TCK);
            full({name, ", new search"}, next_level);
        end
    endtask

    // NORMAL MODE
    function automatic realtime shift(input int step);
        case (step % 4)
            0:       return 0.0;
            1:       return 1.0;
            2:       return 250.0;
            default: return PERIOD / 2.0;
        endcase
    endfunction

    // TRIM changes on, off and between TCK edges while OUT moves across
    // the hysteresis.
    task automatic normal_mode;
        @(negedge TCK);
        if (TM !== 1'b0) set_tm(1'b0);
        for (int step = 0; step < 48; step++) begin
            @(posedge TCK);
            #(shift(step));
            TRIM = 5'((7 * step + 3) % CODES);
            vin = step % 3 == 0 ? trip[16] + FAR : trip[16] - 8e-3;
            #1;
            check(D === TRIM && TDO === 1'b0, $sformatf("normal mode: D %b and TDO %b with TRIM %0d", D, TDO, TRIM));
            @(negedge TCK);
            check(D === TRIM && TDO === 1'b0, $sformatf("normal mode: D %b and TDO %b at the falling edge, TRIM %0d", D, TDO, TRIM));
        end
    endtask

    // SEQUENCE
    initial begin
        real midpoint;

        #1;
        check(D === TRIM && TDO === 1'b0, "power-up: D does not follow TRIM or TDO is not 0 before the first TCK edge");
        TRIM = 5'd9;
        #1;
        check(D === 5'd9 && TDO === 1'b0, "power-up: D does not follow a TRIM change before the first TCK edge");

        characterise();
        normal_mode();

        // Across the range, half way between trip points
        for (int code = 0; code < CODES; code++) begin
            TRIM = 5'(CODES - 1 - code);
            midpoint = code < CODES - 1 ? (trip[code] + trip[code + 1]) / 2.0 : trip[code] + CLOSE;
            full($sformatf("between codes %0d and %0d", code, code + 1), midpoint);
        end

        // Beside every trip point
        for (int code = 0; code < CODES; code++) begin
            TRIM = 5'(code);
            full($sformatf("%.2f mV below the trip point of code %0d", NEAR * 1e3, code), trip[code] - NEAR);
            full($sformatf("%.2f mV above the trip point of code %0d", NEAR * 1e3, code), trip[code] + NEAR);
        end
        foreach (trip[code])
            if (code % 8 == 0 || code % 8 == 7) begin
                full($sformatf("%.2f mV below the trip point of code %0d", CLOSE * 1e3, code), trip[code] - CLOSE);
                full($sformatf("%.2f mV above the trip point of code %0d", CLOSE * 1e3, code), trip[code] + CLOSE);
            end
        on_trip("on the trip point of code 1", 1);
        on_trip("on the trip point of code 16", 16);
        on_trip("on the trip point of code 31", 31);

        // Ends of the range
        full("2 mV below the trip point of code 0", trip[0] - 2e-3);
        full("50 mV below the trip point of code 0", trip[0] - 50e-3);
        full("2 mV above the trip point of code 31", trip[CODES - 1] + 2e-3);
        full("50 mV above the trip point of code 31", trip[CODES - 1] + 50e-3);

        // VIN moving just before and just after each capture edge
        for (int index = 4; index >= 0; index--) begin
            moved($sformatf("VIN rising before the capture of bit %0d", index),
                  trip[0] - FAR, trip[CODES - 1] + FAR, W * (5 - index));
            moved($sformatf("VIN rising after the capture of bit %0d", index),
                  trip[0] - FAR, trip[CODES - 1] + FAR, 1 + W * (5 - index));
        end

        // TM dropped and raised again
        aborted("TM low before the first trial", trip[21] + NEAR, trip[10] + NEAR, 1, 3);
        aborted("TM low in the trial of bit 4", trip[21] + NEAR, trip[10] + NEAR, FIRST_TRIAL + W / 2, 0);
        aborted("TM low between capture and decision of bit 4", trip[21] + NEAR, trip[10] + NEAR, 2 + W, 3);
        aborted("TM low after the decision of bit 3", trip[10] + NEAR, trip[27] - NEAR, 3 + 2 * W, 0);
        aborted("TM low in the trial of bit 0", trip[27] - NEAR, trip[5] + NEAR, FIRST_TRIAL + 4 * W + W / 2, 5);
        aborted("TM low as TDO carries bit 4", trip[5] + NEAR, trip[18] + NEAR, FIRST_TDO, 0);
        aborted("TM low as TDO carries bit 2", trip[18] + NEAR, trip[13] - NEAR, FIRST_TDO + 2, 3);
        aborted("TM low after the readout", trip[13] - NEAR, trip[30] + NEAR, FIRST_TDO + 8, 0);

        // Back to normal mode
        normal_mode();

        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops advancing is an error, not a result.
    initial begin
        #(1e9);
        $fatal(1, "tb_logic did not finish within 1 s of simulated time");
    end

endmodule
