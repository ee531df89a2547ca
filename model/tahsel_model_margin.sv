// -----------------------------------------------------------------------------
// tahsel_model_margin.sv    Read margin of the model over mismatch draws
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// +spreads=FILE holds "name sigma" lines for the figures below, in the
// model's units. +draws=N, +seed=N, +share=NS and +hold=NS set the run.
module tahsel_model_margin;

    logic       low = 1'b0;
    logic [5:0] address = 6'd0;
    wire  [3:0] dout;

    tahsel_read_model model (
        .clk(low), .hdr_on(low), .clamp(low), .rd1(low), .rd1n(low), .rd2(low), .rd2n(low),
        .ra(address), .dout(dout));

    real v_col, v_s0, v_col_r, v_s0_r, v_s1_r, c_col, c_s0, c_col_r, c_s0_r, c_s1_r, offset;
    real s_v_col = 0, s_v_s0 = 0, s_v_col_r = 0, s_v_s0_r = 0, s_v_s1_r = 0;
    real s_c_col = 0, s_c_s0 = 0, s_c_col_r = 0, s_c_s0_r = 0, s_c_s1_r = 0, s_offset = 0;

    integer seed = 1;

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic read_spreads(input string path);
        integer fd, count;
        string  name;
        real    value;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) begin
                $display("error: unreadable line in %s", path);
                $finish(1);
            end
            if      (name == "v_col")   s_v_col   = value;
            else if (name == "v_s0")    s_v_s0    = value;
            else if (name == "v_col_r") s_v_col_r = value;
            else if (name == "v_s0_r")  s_v_s0_r  = value;
            else if (name == "v_s1_r")  s_v_s1_r  = value;
            else if (name == "c_col")   s_c_col   = value;
            else if (name == "c_s0")    s_c_s0    = value;
            else if (name == "c_col_r") s_c_col_r = value;
            else if (name == "c_s0_r")  s_c_s0_r  = value;
            else if (name == "c_s1_r")  s_c_s1_r  = value;
            else if (name == "offset")  s_offset  = value;
            else begin
                $display("error: unknown spread %s", name);
                $finish(1);
            end
        end
        $fclose(fd);
    endtask

    initial begin
        string  path;
        integer draws, cells;
        real    t_share, t_hold;
        real    margin, worst_one, worst_zero;
        real    sum [0:1], square [0:1], least [0:1], mean, sigma;

        // the model reads its own parameter file at time 0
        #1;
        if (!$value$plusargs("spreads=%s", path)) begin
            $display("error: no +spreads=FILE");
            $finish(1);
        end
        read_spreads(path);
        draws   = 10000;
        t_share = 9.4;
        t_hold  = 1.5;
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("share=%f", t_share));
        void'($value$plusargs("hold=%f", t_hold));

        v_col = model.v_col;     v_s0 = model.v_s0;     v_col_r = model.v_col_r;
        v_s0_r = model.v_s0_r;   v_s1_r = model.v_s1_r; c_col = model.c_col;
        c_s0 = model.c_s0;       c_col_r = model.c_col_r; c_s0_r = model.c_s0_r;
        c_s1_r = model.c_s1_r;   offset = model.offset;

        for (int value = 0; value < 2; value++) begin
            sum[value] = 0;
            square[value] = 0;
            least[value] = 1.0e9;
        end

        // draws: each is one group with its own devices, every column read
        for (int draw = 0; draw < draws; draw++) begin
            model.v_col   = v_col   + s_v_col   * gauss();
            model.v_s0    = v_s0    + s_v_s0    * gauss();
            model.v_col_r = v_col_r + s_v_col_r * gauss();
            model.v_s0_r  = v_s0_r  + s_v_s0_r  * gauss();
            model.v_s1_r  = v_s1_r  + s_v_s1_r  * gauss();
            model.c_col   = c_col   + s_c_col   * gauss();
            model.c_s0    = c_s0    + s_c_s0    * gauss();
            model.c_col_r = c_col_r + s_c_col_r * gauss();
            model.c_s0_r  = c_s0_r  + s_c_s0_r  * gauss();
            model.c_s1_r  = c_s1_r  + s_c_s1_r  * gauss();
            model.offset  = offset  + s_offset  * gauss();

            worst_one  = 1.0e9;
            worst_zero = 1.0e9;
            for (int group = 0; group < 4; group++)
                for (int column = 0; column < 4; column++) begin
                    cells  = model.present[group][column];
                    margin = model.gbl_one(column, cells, t_share, t_hold)
                             - model.ref_level(column, 1'b1, t_share) - model.offset;
                    if (margin < worst_one) worst_one = margin;
                    margin = model.ref_level(column, 1'b0, t_share) + model.offset
                             - model.gbl_zero(column, cells, t_share);
                    if (margin < worst_zero) worst_zero = margin;
                end

            sum[1] += worst_one;   square[1] += worst_one * worst_one;
            sum[0] += worst_zero;  square[0] += worst_zero * worst_zero;
            if (worst_one < least[1])  least[1] = worst_one;
            if (worst_zero < least[0]) least[0] = worst_zero;
        end

        $display("draws = %0d", draws);
        mean  = sum[1] / draws;
        sigma = $sqrt(square[1] / draws - mean * mean);
        $display("one_worst_mv = %.2f", least[1] * 1e3);
        $display("one_mean_mv = %.2f", mean * 1e3);
        $display("one_sigma_mv = %.3f", sigma * 1e3);
        $display("one_margin_sigmas = %.1f", mean / sigma);
        mean  = sum[0] / draws;
        sigma = $sqrt(square[0] / draws - mean * mean);
        $display("zero_worst_mv = %.2f", least[0] * 1e3);
        $display("zero_mean_mv = %.2f", mean * 1e3);
        $display("zero_sigma_mv = %.3f", sigma * 1e3);
        $display("zero_margin_sigmas = %.1f", mean / sigma);
        $finish;
    end

endmodule
