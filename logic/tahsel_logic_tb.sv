// -----------------------------------------------------------------------------
// tahsel_logic_tb.sv    Self-checking bench of the sequencer and read model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tahsel_logic_tb;

    localparam real PERIOD     = 20.0;
    localparam real HIGH       = 10.0;
    localparam real HOLD_SIDE  = 0.1;      // after the sampling edge
    localparam real SETUP_SIDE = 18.0;     // 2 ns before the next edge
    localparam real PD_EARLY   = 1.0;
    localparam real PD_LATE    = 15.0;
    localparam real SAMPLE     = 0.5;      // before an edge, for DOUT
    localparam int  SHOWN      = 20;

    typedef enum {DOWN, WAKE1, WAKE2, IDLE, READ1, READ2} state_t;

    // ---------------------------------------------------------------- pins
    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    logic       rd  = 1'b0;
    logic [5:0] a   = 6'd0;

    wire [11:0] controls;
    wire [3:0]  dout;
    wire        hdr_on = controls[11];
    wire        clamp  = controls[10];
    wire        rd1    = controls[9];
    wire        rd1n   = controls[8];
    wire        rd2    = controls[7];
    wire        rd2n   = controls[6];
    wire [5:0]  ra     = controls[5:0];

    tahsel_sequencer sequencer (
        .pins     ({clk, pd, rd, a}),
        .controls (controls)
    );

    tahsel_read_model model (
        .clk (clk), .hdr_on (hdr_on), .clamp (clamp), .rd1 (rd1), .rd1n (rd1n),
        .rd2 (rd2), .rd2n (rd2n), .ra (ra), .dout (dout)
    );

    always begin
        #(PERIOD - HIGH) clk = 1'b1;
        #(HIGH)          clk = 1'b0;
    end

    // ---------------------------------------------------------------- contents
    logic [3:0] words [0:63];
    string      contents = "tests/cases/mixed_pattern.hex";

    initial begin
        void'($value$plusargs("contents=%s", contents));
        $readmemh(contents, words);
    end

    // ---------------------------------------------------------------- failures
    int failures = 0;
    int reads    = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0t ps: %s", $time, message);
    endtask

    // ---------------------------------------------------------------- expected state
    // The state table, kept apart from the RTL: PD resets at once, and every
    // rising edge with PD low moves one step.
    state_t     expected      = DOWN;
    logic [5:0] expected_ra   = 6'd0;
    logic       expected_rd1n = 1'b0;
    logic       expected_rd2n = 1'b0;
    logic       held_valid    = 1'b0;
    logic [3:0] held_word     = 4'd0;

    function automatic logic [11:0] expected_controls();
        logic on, clamped, read1, read2;
        on      = expected != DOWN;
        clamped = expected == DOWN || expected == WAKE1;
        read1   = expected == READ1;
        read2   = expected == READ2;
        return {on, clamped, read1, expected_rd1n, read2, expected_rd2n, expected_ra};
    endfunction

    task automatic check_controls(input string where);
        logic [11:0] want;
        want = expected_controls();
        if (controls !== want)
            fail($sformatf("%s: controls %b, expected %b in %s", where, controls, want, expected.name()));
    endtask

    always @(posedge pd) begin
        expected      = DOWN;
        expected_ra   = 6'd0;
        expected_rd1n = 1'b0;
        expected_rd2n = 1'b0;
        held_valid    = 1'b0;
        #(SAMPLE);
        check_controls("PD asserted");
        if (dout !== 4'd0)
            fail($sformatf("PD asserted: DOUT %b, expected 0000", dout));
    end

    // The sense edge enters READ2. Its word must be out before the next edge
    // and must hold until the next sense edge or PD.
    always @(posedge clk) begin
        if (!pd) begin
            case (expected)
                DOWN:   expected = WAKE1;
                WAKE1:  expected = WAKE2;
                READ1:  expected = READ2;
                default:
                    if (rd)
                        expected = READ1;
                    else
                        expected = IDLE;
            endcase
            if (expected == READ1)
                expected_ra = a;
            if (expected == READ2) begin
                held_valid = 1'b1;
                held_word  = words[expected_ra];
                reads++;
            end
        end
        #(SAMPLE);
        check_controls("after rising edge");
        #(PERIOD - 2 * SAMPLE);
        if (pd) begin
            if (dout !== 4'd0)
                fail($sformatf("powered down: DOUT %b, expected 0000", dout));
        end else if (held_valid && dout !== held_word) begin
            fail($sformatf("word %0d: DOUT %b, expected %b", expected_ra, dout, held_word));
        end
    end

    always @(negedge clk) begin
        if (!pd) begin
            expected_rd1n = expected == READ1;
            expected_rd2n = expected == READ2;
        end
        #(SAMPLE);
        check_controls("after falling edge");
    end

    // ---------------------------------------------------------------- drivers
    // Inputs change after a rising edge, HOLD_SIDE after the edge that
    // samples them or SETUP_SIDE after the one before it.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Releases PD inside its window and reads one word, counting the rising
    // edges from the wake edge to the first edge before which it is out.
    task automatic wake(input real release_time, input logic [5:0] address, output int clocks_to_data);
        @(posedge clk);
        #(release_time);
        pd = 1'b0;
        rd = 1'b1;
        a  = address;
        @(posedge clk);
        clocks_to_data = 0;
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            #(PERIOD - SAMPLE);
            if (clocks_to_data == 0 && dout === words[address])
                clocks_to_data = edge_count;
            @(posedge clk);
        end
        if (clocks_to_data != 4)
            fail($sformatf("wake: word %0d out before edge %0d after the wake edge, expected 4", address, clocks_to_data));
    endtask

    // One read, called just after an edge that samples RD, so the next edge
    // does not and the one after it samples this read.
    task automatic read_word(input logic [5:0] address, input bit late);
        if (late) begin
            #(HOLD_SIDE);
            a  = ~address;
            rd = 1'b0;
            @(posedge clk);
            #(SETUP_SIDE);
            a  = address;
            rd = 1'b1;
            @(posedge clk);
        end else begin
            #(HOLD_SIDE);
            a  = address;
            rd = 1'b1;
            @(posedge clk);
            @(posedge clk);
        end
    endtask

    // Waits until the expected state is reached after a rising edge, then
    // asserts PD at the given time after that edge.
    task automatic power_down_in(input state_t target, input real after_edge);
        int waited;
        waited = 0;
        do begin
            @(posedge clk);
            #(0.01);
            waited++;
        end while (expected != target && waited < 10);
        if (expected != target) begin
            fail($sformatf("state %s not reached", target.name()));
            return;
        end
        #(after_edge);
        pd = 1'b1;
        rd = 1'b0;
        clocks(2);
    endtask

    // ---------------------------------------------------------------- sequence
    // Each word is followed by its complement, so every step flips all six
    // address bits.
    logic [5:0] sweep [0:63];
    logic [5:0] few   [0:3];
    int         wake_clocks = 0;
    int         measured;

    initial begin
        for (int index = 0; index < 32; index++) begin
            sweep[2 * index]     = index;
            sweep[2 * index + 1] = ~index;
        end
        few[0] = 6'd21;
        few[1] = 6'd42;
        few[2] = 6'd7;
        few[3] = 6'd56;

        clocks(3);

        // wake at both ends of the PD window, then every word back to back
        wake(PD_EARLY, 6'd1, measured);
        wake_clocks = measured;
        for (int index = 0; index < 64; index++) read_word(sweep[index], 1'b0);
        for (int index = 0; index < 64; index++) read_word(sweep[index], 1'b1);

        // RD dropped and held, then reads again
        #(HOLD_SIDE);
        rd = 1'b0;
        a  = 6'd63;
        clocks(6);
        for (int index = 0; index < 4; index++) read_word(few[index], 1'b1);

        #(HOLD_SIDE);
        pd = 1'b1;
        rd = 1'b0;
        clocks(2);
        wake(PD_LATE, 6'd1, measured);
        if (measured > wake_clocks) wake_clocks = measured;

        // PD in every state, in both halves of the clock
        for (int index = 0; index < 4; index++) read_word(few[index], 1'b0);
        power_down_in(READ1, 3.0);
        wake(PD_LATE, 6'd30, measured);
        power_down_in(READ1, 13.0);
        wake(PD_EARLY, 6'd46, measured);
        power_down_in(READ2, 5.0);
        wake(PD_LATE, 6'd13, measured);
        power_down_in(READ2, 13.0);
        wake(PD_EARLY, 6'd1, measured);
        #(HOLD_SIDE);
        rd = 1'b0;
        power_down_in(IDLE, 3.0);
        wake(PD_EARLY, 6'd1, measured);
        #(HOLD_SIDE);
        rd = 1'b0;
        power_down_in(IDLE, 13.0);

        // WAKE1 and WAKE2, asserted again just after the wake
        @(posedge clk);
        #(PD_EARLY);
        pd = 1'b0;
        power_down_in(WAKE1, 3.0);
        @(posedge clk);
        #(PD_LATE);
        pd = 1'b0;
        power_down_in(WAKE2, 13.0);

        // DOWN: PD low for part of a clock, up again before any rising edge
        @(posedge clk);
        #(PD_EARLY);
        pd = 1'b0;
        #(8.0);
        pd = 1'b1;
        clocks(2);
        if (expected != DOWN)
            fail("a PD pulse between edges left DOWN");

        wake(PD_EARLY, 6'd28, measured);
        for (int index = 0; index < 4; index++) read_word(few[index], 1'b1);
        clocks(2);

        $display("reads = %0d", reads);
        $display("wake_clocks = %0d", wake_clocks);
        $display("failures = %0d", failures);
        $display("logic bench done");
        $finish;
    end

endmodule
