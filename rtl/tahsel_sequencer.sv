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

    // State register
    // The state is held in the output flops themselves, so no flop repeats
    // another. The second wake clock and IDLE behave alike and share a code.
    //   state         HDR_ON  CLAMP  RD1  RD2
    //   DOWN            0       1     0    0
    //   WAKE1           1       1     0    0
    //   WAKE2, IDLE     1       0     0    0
    //   READ1           1       0     1    0
    //   READ2           1       0     0    1
    logic hdr_on, clamp, rd1, rd2, rd1_fall, rd2_fall;

    // A read starts where the state may take one and RD is high. RD passes
    // one gate to the state and the address clock gate.
    wire ready = hdr_on & ~clamp & ~rd1;
    wire start = rd & ready;

    always_ff @(posedge clk_gated or posedge reset) begin
        if (reset) begin
            hdr_on <= 1'b0;
            clamp  <= 1'b1;
            rd1    <= 1'b0;
            rd2    <= 1'b0;
        end else begin
            hdr_on <= 1'b1;
            clamp  <= ~hdr_on;
            rd1    <= start;
            rd2    <= rd1;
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

    // Address register
    // Its clock runs only at the edge that starts a read, through a latch
    // gate that is open while the clock is low, so the address needs no load
    // select and its flops hold still between reads. Synthesis takes the
    // kit's gate cell by name.
    wire clk_address;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 address_gate (.CLK(clk_gated), .GATE(start), .GCLK(clk_address));
`else
    logic address_enable;
    always_latch if (!clk_gated) address_enable = start;
    assign clk_address = clk_gated & address_enable;
`endif

    logic [5:0] row_address;
    always_ff @(posedge clk_address or posedge reset) begin
        if (reset)
            row_address <= 6'd0;
        else
            row_address <= address;
    end

    assign controls = {hdr_on, clamp, rd1, rd1_fall, rd2, rd2_fall, row_address};

endmodule
