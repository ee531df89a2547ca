// -----------------------------------------------------------------------------
// tahsel_model_energy.sv    Column read energy against the array height
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The bit line of a taller array is taken as the drawn 16-row column scaled
// by its rows, cells and wire alike. Energies are from VDD, in fJ, for one
// column, half its reads 1 and half 0.
module tahsel_model_energy;

    logic       low = 1'b0;
    logic [5:0] address = 6'd0;
    wire  [3:0] dout;

    tahsel_read_model model (
        .clk(low), .hdr_on(low), .clamp(low), .rd1(low), .rd1n(low), .rd2(low), .rd2n(low),
        .ra(address), .dout(dout));

    initial begin
        real    vdd, per_row, line, c_a, c_b, v_cs, one, zero, csbl, full, reference;
        integer crossing;

        // the model reads its own parameter file at time 0
        #1;
        if (!$value$plusargs("vdd=%f", vdd)) begin
            $display("error: no +vdd=V");
            $finish(1);
        end

        // a 16-row column of group 0 holding eight present cells
        per_row = 0.0;
        for (int column = 0; column < 4; column++)
            per_row += (model.c_bl[column] + 8 * model.c_cell) / 4 / 16;
        c_a = model.data_a();
        c_b = model.data_b();

        // reference side, the same for every read
        reference = vdd * (model.ref_a() * (model.v_col_r - model.v_cs_ref(0)) + model.ref_b() * model.v_s0_r);

        crossing = 0;
        $display("rows  cbl_ff  v_cs  csbl_fj  full_fj  reference_fj");
        for (int rows = 16; rows <= 2048; rows *= 2) begin
            line = per_row * rows;
            model.c_cell  = 0.0;
            model.c_bl[0] = line;
            v_cs = model.v_cs(0, 0);

            // CSBL: Ccol recharged from V_CS or from ground, CS0 from its reset
            one  = vdd * (c_a * (model.v_col - v_cs) + c_b * model.v_s0);
            zero = vdd * (c_a * model.v_col + c_b * model.v_s0);
            csbl = (one + zero) / 2;

            // full swing: the bit line precharged to VDD, emptied by a 0 read
            full = line * vdd * vdd / 2;

            if (crossing == 0 && csbl < full) crossing = rows;
            $display("%0d %.2f %.4f %.2f %.2f %.2f", rows, line, v_cs, csbl, full, reference);
        end
        $display("crossing_rows = %0d", crossing);
        $finish;
    end

endmodule
