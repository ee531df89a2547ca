// -----------------------------------------------------------------------------
// tahsel_read_model_tb.sv    Reads every word through sequencer and model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tahsel_read_model_tb;

    logic       clk = 1'b0, pd = 1'b1, rd = 1'b0;
    logic [5:0] address = 6'd0;
    wire [11:0] controls;
    wire [3:0]  dout;
    logic [3:0] words [0:63];
    integer     wrong = 0, unknown = 0;
    string      contents = "tests/cases/mixed_pattern.hex";

    always #10 clk = !clk;

    tahsel_sequencer sequencer (.pins({clk, pd, rd, address}), .controls(controls));

    // Icarus 13 passes a string parameter only as a literal, so the contents
    // file reaches the model as +contents=FILE, which both read.
    tahsel_read_model model (
        .clk(clk), .hdr_on(controls[11]), .clamp(controls[10]),
        .rd1(controls[9]), .rd1n(controls[8]), .rd2(controls[7]), .rd2n(controls[6]),
        .ra(controls[5:0]), .dout(dout));

    initial begin
        void'($value$plusargs("contents=%s", contents));
        $readmemh(contents, words);

        // wake
        #1 pd = 1'b1;
        #4 pd = 1'b0;
        repeat (2) @(posedge clk);

        // every word, back to back
        // RD and A change 1 ns after an edge, never at one, so that the flops
        // and the address clock gate see the same request.
        #1 rd = 1'b1; address = 6'd0;
        for (int w = 0; w < 64; w++) begin
            @(posedge clk);
            #1 rd = 1'b0;
            @(posedge clk);
            #1 if (w < 63) begin
                rd = 1'b1;
                address = w + 1;
            end
            #18;
            if ($isunknown(dout)) unknown += 1;
            else if (dout !== words[w]) wrong += 1;
            if (dout !== words[w])
                $display("word %0d: read %b, stored %b", w, dout, words[w]);
        end
        $display("wrong_words = %0d", wrong);
        $display("unknown_words = %0d", unknown);
        $finish;
    end

endmodule
