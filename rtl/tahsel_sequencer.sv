// -----------------------------------------------------------------------------
// tahsel_sequencer.sv    Wake and read sequencer of the ROM macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The ports are one input vector and one output vector, because d_cosim maps
// its bridge arrays onto the module's ports in order (most significant bit
// first) and Verilator's wrapper reorders named ports.
//   pins     = {CLK, PD, RD, A[5:0]}
//   controls = {HDR_ON, CLAMP, RD1, RD1N, RD2, RD2N, RA[5:0]}
module tahsel_sequencer (
    input  wire [8:0]  pins,
    output wire [11:0] controls
);

    typedef enum logic [2:0] {
        DOWN  = 3'd0,
        WAKE1 = 3'd1,
        WAKE2 = 3'd2,
        IDLE  = 3'd3,
        READ1 = 3'd4,
        READ2 = 3'd5
    } state_t;

    wire       clk     = pins[8];
    wire       pd      = pins[7];
    wire       rd      = pins[6];
    wire [5:0] address = pins[5:0];

    // Reset is PD through an always_comb, which runs once at time zero after
    // the flops' processes have started. A PD held high from time zero then
    // still gives the flops their reset edge, as the level reset of the
    // silicon flops would, and synthesis sees a plain wire.
    logic reset;
    always_comb reset = pd;

    // The flops see no clock edge while PD is high, so a macro that is down
    // draws no clock power in the sequencer.
    wire clk_gated = clk | reset;

    state_t     state, state_next;
    logic       hdr_on, clamp, rd1, rd2, rd1_fall, rd2_fall;
    logic [5:0] row_address;

    // A read starts where the state may take one and RD is high. Ready is a
    // flop of its own, so RD passes one gate before the address load select
    // and its paths fit between the pin's set-up and hold.
    logic ready;
    wire  start = rd & ready;

    // Next state
    always_comb begin
        case (state)
            DOWN:    state_next = WAKE1;
            WAKE1:   state_next = WAKE2;
            READ1:   state_next = READ2;
            WAKE2, IDLE, READ2:
                if (start)
                    state_next = READ1;
                else
                    state_next = IDLE;
            default: state_next = DOWN;
        endcase
    end

    // State and registered outputs
    always_ff @(posedge clk_gated or posedge reset) begin
        if (reset) begin
            state       <= DOWN;
            hdr_on      <= 1'b0;
            clamp       <= 1'b1;
            rd1         <= 1'b0;
            rd2         <= 1'b0;
            ready       <= 1'b0;
            row_address <= 6'd0;
        end else begin
            state  <= state_next;
            hdr_on <= 1'b1;
            clamp  <= (state_next == WAKE1);
            rd1    <= start;
            rd2    <= (state_next == READ2);
            ready  <= (state_next == WAKE2) || (state_next == IDLE) || (state_next == READ2);
            if (start)
                row_address <= address;
        end
    end

    // Falling-edge copies, so the phase decode can end each phase at the
    // rising edge without a pulse while RD1 and RD2 switch.
    always_ff @(negedge clk_gated or posedge reset) begin
        if (reset) begin
            rd1_fall <= 1'b0;
            rd2_fall <= 1'b0;
        end else begin
            rd1_fall <= rd1;
            rd2_fall <= rd2;
        end
    end

    assign controls = {hdr_on, clamp, rd1, rd1_fall, rd2, rd2_fall, row_address};

endmodule
