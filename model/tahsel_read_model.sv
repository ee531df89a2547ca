// -----------------------------------------------------------------------------
// tahsel_read_model.sv    Real-number model of the CSBL read path
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Units are fF, fC, V, ns, kohm and uA. The defaults are the block figures of
// the extracted group 0 at tt from the model bench. A parameter file named by
// +model_params=FILE, one "name value" pair a line, replaces them at time 0
// (per-column figures are named name_0 to name_3), and +contents=FILE
// replaces the contents file.
module tahsel_read_model #(
    parameter string CONTENTS = "tests/cases/mixed_pattern.hex"
) (
    input  wire        clk,
    input  wire        hdr_on,
    input  wire        clamp,
    input  wire        rd1,
    input  wire        rd1n,
    input  wire        rd2,
    input  wire        rd2n,
    input  wire  [5:0] ra,
    output logic [3:0] dout
);

    // -------------------------------------------------------------------------
    // Block figures
    // -------------------------------------------------------------------------

    // levels as share starts
    real v_col          = 1.815;     // GBL after its precharge
    real v_s0           = 1.036;     // CS0D after its reset and precharge
    real v_col_r        = 1.819;     // GBLR
    real v_s0_r         = 1.032;     // CS0R
    real v_s1_r         = 0.0038;    // CS1R after its discharge device turns off

    // capacitance of each node to the nodes outside its share
    real c_col          = 26.64;     // Ccol, MIM alone
    real c_gbl          = 32.68;     // rest of GBL: SA gate, junctions, wire
    real c_s0           = 26.64;     // CS0D, MIM alone
    real c_s0_load      = 20.51;     // rest of CS0D
    real c_cell         = 0.0586;    // each present cell over an absent one
    real c_col_r        = 26.64;
    real c_gbl_r        = 31.55;
    real c_s0_r         = 26.64;
    real c_s0_r_load    = 23.96;     // rest of CS0R in the share
    real c_s0_r_split   = 25.79;     // rest of CS0R in the split
    real c_bl_r         = 19.86;     // dummy bit line, eight absent and eight off cells
    real c_s1_r         = 26.64;
    real c_s1_r_load    = 25.37;

    // by column: bit line with no present cell, and switch and line charge
    // onto the named node
    real c_bl       [0:3] = '{ 20.160,  21.324,  21.899,  20.375};
    real q_share_d  [0:3] = '{-11.331,  -8.417,  -8.236,  -7.879};  // data side through the share
    real q_end_one  [0:3] = '{  0.704,  -0.512,  -0.726,  -2.087};  // GBL as share ends, 1 read
    real q_end_zero [0:3] = '{  0.073,  -0.562,  -0.568,  -0.574};  // GBL as share ends, 0 read
    real q_share_r  [0:3] = '{ -9.438,  -8.274,  -7.973,  -7.763};  // reference side through the share
    real q_end_r    [0:3] = '{  0.519,   0.467,   0.464,   0.445};  // CS0R as share ends
    real q_split    [0:3] = '{  0.320,   0.322,   0.323,   0.323};  // CS0R and CS1R, split to SAE
    real q_ref_zero [0:3] = '{ -0.374,  -0.839,  -0.598,  -0.815};  // REF on a 0 read over a 1 read

    // cells and sense amplifier
    real r_zero         = 5.806;     // on cell in series with the select, kohm
    real i_off          = 1.8e-8;    // one off cell near V_CS, uA
    real offset         = 0.0043;    // sense amplifier input offset, V
    real t_sense        = 3.24;      // sense edge to DOUT, ns (column bench, tt)

    // -------------------------------------------------------------------------
    // Parameter file and contents
    // -------------------------------------------------------------------------

    logic [3:0] words [0:63];
    integer     present [0:3][0:3];

    // Icarus 13 takes no string as a case expression, hence the if chain.
    function automatic bit set_scalar(input string name, input real value);
        if      (name == "v_col")        v_col        = value;
        else if (name == "v_s0")         v_s0         = value;
        else if (name == "v_col_r")      v_col_r      = value;
        else if (name == "v_s0_r")       v_s0_r       = value;
        else if (name == "v_s1_r")       v_s1_r       = value;
        else if (name == "c_col")        c_col        = value;
        else if (name == "c_gbl")        c_gbl        = value;
        else if (name == "c_s0")         c_s0         = value;
        else if (name == "c_s0_load")    c_s0_load    = value;
        else if (name == "c_cell")       c_cell       = value;
        else if (name == "c_col_r")      c_col_r      = value;
        else if (name == "c_gbl_r")      c_gbl_r      = value;
        else if (name == "c_s0_r")       c_s0_r       = value;
        else if (name == "c_s0_r_load")  c_s0_r_load  = value;
        else if (name == "c_s0_r_split") c_s0_r_split = value;
        else if (name == "c_bl_r")       c_bl_r       = value;
        else if (name == "c_s1_r")       c_s1_r       = value;
        else if (name == "c_s1_r_load")  c_s1_r_load  = value;
        else if (name == "r_zero")       r_zero       = value;
        else if (name == "i_off")        i_off        = value;
        else if (name == "offset")       offset       = value;
        else if (name == "t_sense")      t_sense      = value;
        else return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit set_column(input string name, input real value);
        for (int c = 0; c < 4; c++) begin
            if      (name == $sformatf("c_bl_%0d", c))       c_bl[c]       = value;
            else if (name == $sformatf("q_share_d_%0d", c))  q_share_d[c]  = value;
            else if (name == $sformatf("q_end_one_%0d", c))  q_end_one[c]  = value;
            else if (name == $sformatf("q_end_zero_%0d", c)) q_end_zero[c] = value;
            else if (name == $sformatf("q_share_r_%0d", c))  q_share_r[c]  = value;
            else if (name == $sformatf("q_end_r_%0d", c))    q_end_r[c]    = value;
            else if (name == $sformatf("q_split_%0d", c))    q_split[c]    = value;
            else if (name == $sformatf("q_ref_zero_%0d", c)) q_ref_zero[c] = value;
            else continue;
            return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic read_parameters(input string path);
        integer fd, count;
        string  name;
        real    value;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("tahsel_read_model: cannot open parameter file %s", path);
            $finish(1);
        end
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count != 2) begin
                $display("tahsel_read_model: unreadable line in %s", path);
                $finish(1);
            end
            if (!set_scalar(name, value) && !set_column(name, value)) begin
                $display("tahsel_read_model: unknown parameter %s", name);
                $finish(1);
            end
        end
        $fclose(fd);
    endtask

    initial begin
        string contents, parameters;
        contents = CONTENTS;
        void'($value$plusargs("contents=%s", contents));
        for (int w = 0; w < 64; w++) words[w] = 4'bx;
        $readmemh(contents, words);
        for (int w = 0; w < 64; w++)
            if ($isunknown(words[w])) begin
                $display("tahsel_read_model: word %0d missing from %s", w, contents);
                $finish(1);
            end
        for (int g = 0; g < 4; g++)
            for (int c = 0; c < 4; c++) begin
                present[g][c] = 0;
                for (int r = 0; r < 16; r++)
                    if (!words[4 * r + c][g]) present[g][c] += 1;
            end
        if ($value$plusargs("model_params=%s", parameters)) read_parameters(parameters);
    end

    // -------------------------------------------------------------------------
    // Read equations
    // -------------------------------------------------------------------------

    function automatic real data_a();   return c_col + c_gbl;              endfunction
    function automatic real data_b();   return c_s0 + c_s0_load;           endfunction
    function automatic real ref_a();    return c_col_r + c_gbl_r;          endfunction
    function automatic real ref_b();    return c_s0_r + c_s0_r_load;       endfunction
    function automatic real ref_total();return c_bl_r + ref_a() + ref_b(); endfunction
    function automatic real split_b();  return c_s0_r + c_s0_r_split;      endfunction
    function automatic real split_1();  return c_s1_r + c_s1_r_load;       endfunction

    function automatic real data_total(input integer column, input integer cells);
        return c_bl[column] + cells * c_cell + data_a() + data_b();
    endfunction

    // V_CS = (C_A V_A + C_B V_S0) / (Cbl + C_A + C_B), the bit line starting
    // at ground, plus the charge that switches and lines add through the share
    function automatic real v_cs(input integer column, input integer cells);
        return (data_a() * v_col + data_b() * v_s0 + q_share_d[column]) / data_total(column, cells);
    endfunction

    function automatic real v_cs_ref(input integer column);
        return (ref_a() * v_col_r + ref_b() * v_s0_r + q_share_r[column]) / ref_total();
    endfunction

    // GBL at SAE. On a 1 read the off cells leak through the share and then
    // from GBL alone. On a 0 read the on cell pulls the shared node down.
    function automatic real gbl_one(input integer column, input integer cells,
                                    input real t_share, input real t_hold);
        real leak;
        leak = cells * i_off;
        return v_cs(column, cells) - leak * t_share / data_total(column, cells)
               + (q_end_one[column] - leak * t_hold) / data_a();
    endfunction

    function automatic real gbl_zero(input integer column, input integer cells, input real t_share);
        real tau;
        tau = r_zero * data_total(column, cells) * 1e-3;
        return v_cs(column, cells) * $exp(-t_share / tau) + q_end_zero[column] / data_a();
    endfunction

    // REF: CS0R at the dummy side's V_CS, split with CS1R
    function automatic real ref_level(input integer column, input bit value, input real t_share);
        real v_cs0r, level;
        v_cs0r = v_cs_ref(column) - 8 * i_off * t_share / ref_total() + q_end_r[column] / ref_b();
        level  = (split_b() * v_cs0r + split_1() * v_s1_r + q_split[column]) / (split_b() + split_1());
        if (!value) level += q_ref_zero[column] / (split_b() + split_1());
        return level;
    endfunction

    // -------------------------------------------------------------------------
    // Phases, as phase_gen decodes them
    // -------------------------------------------------------------------------

    wire pre   = clk & rd1 & !rd1n;
    wire share = !clk & rd1;
    wire sae   = clk & rd2 & !rd2n;

    logic       precharged = 1'b0, shared = 1'b0;
    logic [5:0] ra_pre;
    realtime    share_start, share_end;

    always @(posedge pre) begin
        precharged = 1'b1;
        shared     = 1'b0;
        ra_pre     = ra;
    end

    always @(posedge share) begin
        share_start = $realtime;
        share_end   = $realtime;
    end

    always @(negedge share)
        if (precharged === 1'b1) begin
            share_end = $realtime;
            shared    = 1'b1;
        end

    // -------------------------------------------------------------------------
    // Sense and output latch
    // -------------------------------------------------------------------------

    real        level_cs [0:3];
    real        level_cs_ref;
    real        level_gbl [0:3];
    real        level_ref [0:3];
    real        difference [0:3];
    logic [3:0] decided;
    realtime    cleared_at = -1.0, sensed_at = 0.0;
    event       sensed;

    // A sense without a whole precharge and share since the last one, or with
    // the row address changed since the precharge, gives unknown bits.
    always @(posedge sae) begin
        integer column, cells;
        real    t_share, t_hold;
        column  = ra[1:0];
        t_share = share_end - share_start;
        t_hold  = $realtime - share_end;
        if (precharged !== 1'b1 || shared !== 1'b1 || ra !== ra_pre) begin
            decided = 4'bx;
        end else begin
            level_cs_ref = v_cs_ref(column);
            for (int g = 0; g < 4; g++) begin
                cells        = present[g][column];
                level_cs[g]  = v_cs(column, cells);
                level_ref[g] = ref_level(column, words[ra][g], t_share);
                if (words[ra][g])
                    level_gbl[g] = gbl_one(column, cells, t_share, t_hold);
                else
                    level_gbl[g] = gbl_zero(column, cells, t_share);
                difference[g] = level_gbl[g] - level_ref[g] - offset;
                decided[g]    = difference[g] > 0.0;
            end
        end
        precharged = 1'b0;
        shared     = 1'b0;
        sensed_at  = $realtime;
        -> sensed;
    end

    // DOUT takes the decision one sense delay later, unless the clamps came
    // on or the header went off in between. Reads are 40 ns apart, so one
    // decision is in flight at a time.
    always @(sensed) begin
        #(t_sense);
        if (clamp === 1'b0 && hdr_on === 1'b1 && cleared_at < sensed_at) dout = decided;
    end

    // The output latch is cleared while the clamps are on, and DOUT is low
    // while the header is off.
    always @(clamp, hdr_on, dout)
        if (clamp !== 1'b0 || hdr_on !== 1'b1) begin
            cleared_at = $realtime;
            dout       = 4'b0;
        end

    initial dout = 4'b0;

endmodule
