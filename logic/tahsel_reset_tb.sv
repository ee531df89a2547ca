// -----------------------------------------------------------------------------
// tahsel_reset_tb.sv    Sequencer outputs with PD high from time zero
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tahsel_reset_tb;

    // PD is high from time zero with no edge, as at power-up in silicon. The
    // clock starts low and runs from 10 ns.
    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    logic       rd  = 1'b0;
    logic [5:0] a   = 6'd0;

    wire [11:0] controls;
    wire [3:0]  dout;

    tahsel_sequencer sequencer (
        .pins     ({clk, pd, rd, a}),
        .controls (controls)
    );

    tahsel_read_model model (
        .clk (clk), .hdr_on (controls[11]), .clamp (controls[10]), .rd1 (controls[9]),
        .rd1n (controls[8]), .rd2 (controls[7]), .rd2n (controls[6]), .ra (controls[5:0]),
        .dout (dout)
    );

    always begin
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    end

    function automatic int unknown_bits(input logic [15:0] value);
        int count = 0;
        foreach (value[index])
            if ($isunknown(value[index])) count++;
        return count;
    endfunction

    // Sequencer outputs and DOUT, before the first clock edge and after three
    int before_clock, after_clocks;

    initial begin
        #5;
        before_clock = unknown_bits({controls, dout});
        #60;
        after_clocks = unknown_bits({controls, dout});
        $display("controls = %b, dout = %b", controls, dout);
        $display("unknown_outputs = %0d", before_clock > after_clocks ? before_clock : after_clocks);
        $display("reset bench done");
        $finish;
    end

endmodule
