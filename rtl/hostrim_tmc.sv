// Test-mode controller that trims hostrim by a successive-approximation search on OUT.
`timescale 1ns / 1ps

module hostrim_tmc #(
    parameter int W = 64  // TCK cycles a trial
) (
    input  logic       TCK,
    input  logic       TM,
    input  logic       OUT,
    input  logic [4:0] TRIM,
    output logic [4:0] D,
    output logic       TDO
);

    localparam int TIMER_BITS = $clog2(W);

    typedef enum logic [1:0] {
        START,
        SEARCH,
        READOUT
    } state_t;

    logic [1:0]            tm_sync;
    logic                  run;      // synchronised reset release
    logic [1:0]            out_sync;
    logic                  out_high;
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]            mask;     // bit under trial
    logic [4:0]            code;     // trial code, then the found code
    logic [4:0]            decided;
    logic [4:0]            shift;

    // RESET SYNCHRONISER
    always_ff @(posedge TCK or negedge TM)
        if (!TM) tm_sync <= '0;
        else     tm_sync <= {tm_sync[0], 1'b1};

    assign run = tm_sync[1];

    // OUT SYNCHRONISER
    always_ff @(posedge TCK or negedge run)
        if (!run) out_sync <= '0;
        else      out_sync <= {out_sync[0], OUT};

    assign out_high = out_sync[1];

    // SEARCH AND READOUT
    assign decided = out_high ? code : code & ~mask;

    always_ff @(posedge TCK or negedge run)
        if (!run) begin
            state <= START;
            timer <= '0;
            mask  <= '0;
            code  <= '0;
            shift <= '0;
        end else begin
            case (state)
                START: begin
                    state <= SEARCH;
                    mask  <= 5'b10000;
                    code  <= 5'b10000;
                end

                SEARCH:
                    if (timer == TIMER_BITS'(W - 1)) begin
                        timer <= '0;
                        mask  <= mask >> 1;
                        code  <= decided | (mask >> 1);
                        if (mask[0]) begin
                            state <= READOUT;
                            shift <= decided;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end

                READOUT:
                    shift <= shift << 1;

                default:
                    state <= START;
            endcase
        end

    // OUTPUTS
    // D and TDO are gated by TM itself, so both are defined in normal mode
    // even before the first TCK edge has cleared the registers.
    assign D   = TM ? code : TRIM;
    assign TDO = TM & shift[4];

endmodule
