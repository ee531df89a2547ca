// -----------------------------------------------------------------------------
// tahsel_sequencer_pins.sv    Sequencer with one port per pin
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tahsel_sequencer_pins (
    input  wire CLK,
    input  wire PD,
    input  wire RD,
    input  wire A0, A1, A2, A3, A4, A5,
    output wire HDR_ON,
    output wire CLAMP,
    output wire RD1,
    output wire RD1N,
    output wire RD2,
    output wire RD2N,
    output wire RA0, RA1, RA2, RA3, RA4, RA5
);

    tahsel_sequencer sequencer (
        .pins     ({CLK, PD, RD, A5, A4, A3, A2, A1, A0}),
        .controls ({HDR_ON, CLAMP, RD1, RD1N, RD2, RD2N, RA5, RA4, RA3, RA2, RA1, RA0})
    );

endmodule
