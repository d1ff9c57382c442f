`timescale 1ns / 1ps

module tb_reset;

    // SETTINGS
    parameter int W = 64;

    localparam real PERIOD     = 1000.0;            // ns, 1 MHz TCK
    localparam real VREF_LEVEL = 1.1;
    localparam int  FIRST_TDO  = 3 + 5 * W;
    localparam int  LAST_STATE = FIRST_TDO + 5;     // first cycle with TDO back at 0
    localparam int  SHOWN      = 20;                // unknown outputs listed in the log

    logic       TCK  = 1'b0;
    logic       TM   = 1'b0;
    logic       OUT;
    logic [4:0] TRIM = 5'd21;
    logic [4:0] D;
    logic       TDO;

    real vin  = VREF_LEVEL + 3.3e-3;
    real vref = VREF_LEVEL;
    real vdd  = 1.8;

    hostrim_tmc #(.W(W)) controller (.TCK, .TM, .OUT, .TRIM, .D, .TDO);
    hostrim_model channel (.VIN(vin), .VREF(vref), .VDD(vdd), .D, .TM, .OUT);

    // TCK starts only after the power-up checks.
    bit clock_on = 1'b0;

    always #(PERIOD / 2.0) if (clock_on) TCK = ~TCK;

    // SAMPLING
    // Every scenario has a flag for D and one for TDO, set when that output
    // is seen unknown at a TCK or TM edge, or 1 ps after it changes.
    string scenario = "power-up";
    bit    d_unknown;
    bit    tdo_unknown;
    int    unknown_outputs = 0;
    int    shown = 0;

    task automatic sample;
        if ($isunknown(D) && !d_unknown) begin
            d_unknown = 1'b1;
            if (shown++ < SHOWN) $display("UNKNOWN D %b at %.3f ns, %s", D, $realtime, scenario);
        end
        if ($isunknown(TDO) && !tdo_unknown) begin
            tdo_unknown = 1'b1;
            if (shown++ < SHOWN) $display("UNKNOWN TDO %b at %.3f ns, %s", TDO, $realtime, scenario);
        end
    endtask

    always @(D, TDO) #0.001 sample();
    always @(TCK, TM) #0.001 sample();

    task automatic close_scenario(input string next);
        unknown_outputs += d_unknown + tdo_unknown;
        d_unknown   = 1'b0;
        tdo_unknown = 1'b0;
        scenario    = next;
    endtask

    // SEQUENCE
    initial begin
        // Power-up: every register unknown, TM low and no TCK edge yet
        #0.001 sample();
        #100 TRIM = 5'd6;
        #100 TRIM = 5'd25;
        #100;
        clock_on = 1'b1;
        repeat (4) @(negedge TCK);

        // TM falls once in every cycle of the search, from before edge 1 to
        // the first cycle after the readout, 100 ns after the falling TCK
        // edge. At even states it rises again 100 ns before the next rising
        // edge, so the falling TM alone must reset. At odd ones it stays low
        // across two rising edges and rises on a falling edge.
        for (int state = 0; state <= LAST_STATE; state++) begin
            close_scenario($sformatf("TM falling in cycle %0d", state));
            TM = 1'b1;
            repeat (state) @(posedge TCK);
            #(state == 0 ? 100.0 : 600.0) TM = 1'b0;
            vin = state % 3 == 0 ? VREF_LEVEL - 4.6e-3 : VREF_LEVEL + 3.3e-3;
            TRIM = 5'((11 * state + 5) % 32);
            if (state % 2 == 0) begin
                #300;
            end else begin
                repeat (2) @(posedge TCK);
                @(negedge TCK);
            end
        end

        // One whole search after the last pulse
        close_scenario("whole search after the last TM pulse");
        TM = 1'b1;
        repeat (LAST_STATE + 4) @(posedge TCK);
        @(negedge TCK) TM = 1'b0;
        repeat (2) @(negedge TCK);
        close_scenario("");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A test that stops advancing is an error, not a result.
    initial begin
        #(1e9);
        $fatal(1, "tb_reset did not finish within 1 s of simulated time");
    end

endmodule
