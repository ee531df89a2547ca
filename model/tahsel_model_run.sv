// -----------------------------------------------------------------------------
// tahsel_model_run.sv    Drives the read model through a list of words
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tahsel_model_run;

    localparam real PERIOD = 20.0;
    localparam real DELAY  = 1.0;    // flop clock to output, as in the column bench

    logic       clk = 1'b0, hdr_on = 1'b0, clamp = 1'b1;
    logic       rd1 = 1'b0, rd1n = 1'b0, rd2 = 1'b0, rd2n = 1'b0;
    logic [5:0] ra = 6'd0;
    wire  [3:0] dout;
    integer     words [$];

    tahsel_read_model model (
        .clk(clk), .hdr_on(hdr_on), .clamp(clamp), .rd1(rd1), .rd1n(rd1n),
        .rd2(rd2), .rd2n(rd2n), .ra(ra), .dout(dout));

    // clock, first rising edge at 10 ns
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // falling-edge copies
    always @(negedge clk) begin
        rd1n <= #(DELAY) rd1;
        rd2n <= #(DELAY) rd2;
    end

    initial begin
        string  path;
        integer fd, word, count;

        if (!$value$plusargs("reads=%s", path)) begin
            $display("error: no +reads=FILE");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%d\n", word);
            if (count != 1) begin
                $display("error: unreadable word in %s", path);
                $finish(1);
            end
            words.push_back(word);
        end
        $fclose(fd);

        // wake
        @(posedge clk) #(DELAY) hdr_on = 1'b1;
        @(posedge clk) #(DELAY) clamp = 1'b0;

        // reads, READ1 on every second edge
        foreach (words[index]) begin
            @(posedge clk) #(DELAY);
            rd2 = 1'b0;
            rd1 = 1'b1;
            ra  = words[index];
            @(posedge clk) #(DELAY);
            rd1 = 1'b0;
            rd2 = 1'b1;
            #(PERIOD - DELAY - 0.5);
            $display("read %0d word %0d bit %b v_cs %.6f v_cs_ref %.6f gbl %.6f ref %.6f difference %.6f",
                     index, words[index], dout[0], model.level_cs[0], model.level_cs_ref,
                     model.level_gbl[0], model.level_ref[0], model.difference[0]);
        end
        @(posedge clk) #(DELAY) rd2 = 1'b0;
        @(posedge clk);
        $finish;
    end

endmodule
