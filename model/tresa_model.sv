// ---------------------------------------------------------------------------
// tresa_model.sv        Real-number model of tresa_top
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The parameters come from the file named by +model_params=PATH. Each line
// holds one scalar (NAME VALUE) or one table row (NAME LEVEL VALUE, LEVEL in
// volts). A '#' starts a comment. Table rows may come in any order. Values
// are interpolated linearly between rows and held beyond the end rows. Every
// name of the lists below must be given, and no other name may appear.
//
//   Scalar             Unit  Block simulation
//   vref_v             V     VREF of the steps deck
//   reset_level_v      V     steps deck, RAMP after the reset switch opens
//   fine_step_v        V     steps deck, mean fine step
//   fine_from_v        V     steps deck, RAMP before the first measured fine step
//   coarse_step_v      V     steps deck, mean coarse step
//   coarse_from_v      V     steps deck, RAMP before the first measured coarse step
//   cint_f             F     OTA deck, capacitance between SUM and RAMP at 1 MHz
//   hold_cap_f         F     hold deck, capacitance of an open hold at 1 MHz
//   leak_low_ramp_v    V     hold deck, RAMP level of the hold_leak_low_a table
//   leak_high_ramp_v   V     hold deck, RAMP level of the hold_leak_high_a table
//   ramp_max_v         V     OTA deck, highest RAMP level of the OTA's output range
//
//   Table              Level  Unit  Block simulation
//   sum_err_v          RAMP   V     OTA deck, SUM less VREF at DC (the OTA's input error)
//   sum_leak_a         RAMP   A     OTA deck, current into SUM with every switch open
//   hold_tau_s         RAMP   s     hold deck, settling time constant of a closed gate
//   pedestal_v         RAMP   V     hold deck, hold less RAMP after the gate opens
//   hold_leak_low_a    VOUT   A     hold deck, current into an open hold, RAMP low
//   hold_leak_high_a   VOUT   A     hold deck, current into an open hold, RAMP high

module tresa_model (
    input  real         VDDA, VDDL, VSS, VREF,
    input  logic        CLK, RST_N, MODE,
    input  logic [7:0]  EN,
    input  logic [11:0] CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7,
    output real         VOUT0, VOUT1, VOUT2, VOUT3, VOUT4, VOUT5, VOUT6, VOUT7,
    output logic        DONE
);

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    localparam int SCALARS  = 11;
    localparam int TABLES   = 6;
    localparam int MAX_ROWS = 128;

    localparam int VREF_BENCH = 0, RESET_LEVEL = 1, FINE_STEP = 2, FINE_FROM = 3,
                   COARSE_STEP = 4, COARSE_FROM = 5, CINT = 6, HOLD_CAP = 7,
                   LEAK_LOW_RAMP = 8, LEAK_HIGH_RAMP = 9, RAMP_MAX = 10;
    localparam int SUM_ERR = 0, SUM_LEAK = 1, HOLD_TAU = 2, PEDESTAL = 3,
                   HOLD_LEAK_LOW = 4, HOLD_LEAK_HIGH = 5;

    real scalar_value [SCALARS];
    bit  scalar_given [SCALARS];
    real row_level    [TABLES][MAX_ROWS];
    real row_value    [TABLES][MAX_ROWS];
    int  rows         [TABLES];

    // Icarus compares strings in a case statement as bit vectors, so the
    // names are looked up in lists
    string scalar_name [SCALARS];
    string table_name  [TABLES];

    initial begin
        scalar_name[VREF_BENCH]     = "vref_v";
        scalar_name[RESET_LEVEL]    = "reset_level_v";
        scalar_name[FINE_STEP]      = "fine_step_v";
        scalar_name[FINE_FROM]      = "fine_from_v";
        scalar_name[COARSE_STEP]    = "coarse_step_v";
        scalar_name[COARSE_FROM]    = "coarse_from_v";
        scalar_name[CINT]           = "cint_f";
        scalar_name[HOLD_CAP]       = "hold_cap_f";
        scalar_name[LEAK_LOW_RAMP]  = "leak_low_ramp_v";
        scalar_name[LEAK_HIGH_RAMP] = "leak_high_ramp_v";
        scalar_name[RAMP_MAX]       = "ramp_max_v";
        table_name[SUM_ERR]         = "sum_err_v";
        table_name[SUM_LEAK]        = "sum_leak_a";
        table_name[HOLD_TAU]        = "hold_tau_s";
        table_name[PEDESTAL]        = "pedestal_v";
        table_name[HOLD_LEAK_LOW]   = "hold_leak_low_a";
        table_name[HOLD_LEAK_HIGH]  = "hold_leak_high_a";
    end

    function automatic int scalar_index(input string name);
        for (int i = 0; i < SCALARS; i++)
            if (scalar_name[i] == name)
                return i;
        return -1;
    endfunction

    function automatic int table_index(input string name);
        for (int i = 0; i < TABLES; i++)
            if (table_name[i] == name)
                return i;
        return -1;
    endfunction

    // A word that is a number and nothing else
    task automatic parse(input string word, output bit ok, output real value);
        string rest;
        ok = $sscanf(word, "%f%s", value, rest) == 1;
    endtask

    task automatic read_params();
        string path, line, name, first, second, extra;
        int    handle, number_of_line, words, index, row;
        real   level, value;
        bit    ok_level, ok_value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "tresa_model: no +model_params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "tresa_model: cannot open %s", path);

        number_of_line = 0;
        while ($fgets(line, handle)) begin
            number_of_line++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            words = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (words <= 0)
                continue;

            if (words == 2 && scalar_index(name) >= 0) begin
                index = scalar_index(name);
                parse(first, ok_value, value);
                if (!ok_value)
                    $fatal(1, "tresa_model: %s:%0d: '%s' is not a number", path, number_of_line, first);
                if (scalar_given[index])
                    $fatal(1, "tresa_model: %s:%0d: %s given twice", path, number_of_line, name);
                scalar_value[index] = value;
                scalar_given[index] = 1;
            end else if (words == 3 && table_index(name) >= 0) begin
                index = table_index(name);
                parse(first, ok_level, level);
                parse(second, ok_value, value);
                if (!ok_level || !ok_value)
                    $fatal(1, "tresa_model: %s:%0d: '%s %s' are not two numbers", path, number_of_line,
                           first, second);
                if (rows[index] == MAX_ROWS)
                    $fatal(1, "tresa_model: %s:%0d: %s has more than %0d rows", path, number_of_line,
                           name, MAX_ROWS);

                // sorted insertion
                row = rows[index];
                while (row > 0 && row_level[index][row - 1] > level) begin
                    row_level[index][row] = row_level[index][row - 1];
                    row_value[index][row] = row_value[index][row - 1];
                    row--;
                end
                if (row > 0 && row_level[index][row - 1] == level)
                    $fatal(1, "tresa_model: %s:%0d: %s at %g V given twice", path, number_of_line,
                           name, level);
                row_level[index][row] = level;
                row_value[index][row] = value;
                rows[index]++;
            end else begin
                $fatal(1, "tresa_model: %s:%0d: cannot read '%s'", path, number_of_line, name);
            end
        end
        $fclose(handle);

        for (int i = 0; i < SCALARS; i++)
            if (!scalar_given[i])
                $fatal(1, "tresa_model: %s: %s is missing", path, scalar_name[i]);
        for (int i = 0; i < TABLES; i++)
            if (rows[i] < 2)
                $fatal(1, "tresa_model: %s: %s has fewer than two rows", path, table_name[i]);
        if (scalar_value[CINT] <= 0.0 || scalar_value[HOLD_CAP] <= 0.0 || scalar_value[FINE_STEP] <= 0.0
                || scalar_value[COARSE_STEP] <= 0.0)
            $fatal(1, "tresa_model: %s: a capacitance or a step is not positive", path);
        for (int row = 0; row < rows[HOLD_TAU]; row++)
            if (row_value[HOLD_TAU][row] <= 0.0)
                $fatal(1, "tresa_model: %s: hold_tau_s is not positive", path);
    endtask

    function automatic real lookup(input int index, input real level);
        int last;
        last = rows[index] - 1;
        if (level <= row_level[index][0])
            return row_value[index][0];
        if (level >= row_level[index][last])
            return row_value[index][last];
        for (int row = 1; row <= last; row++)
            if (level <= row_level[index][row])
                return row_value[index][row - 1] + (level - row_level[index][row - 1])
                       * (row_value[index][row] - row_value[index][row - 1])
                       / (row_level[index][row] - row_level[index][row - 1]);
        return row_value[index][last];
    endfunction

    // -----------------------------------------------------------------------
    // Integrator
    // -----------------------------------------------------------------------

    // SUM follows RAMP through the OTA's input error
    function automatic real sum_at(input real reference, input real level);
        return reference + lookup(SUM_ERR, level);
    endfunction

    // RAMP is the voltage across C_int plus SUM, which itself depends on RAMP.
    // The OTA cannot drive RAMP past its output range, so RAMP stays there
    // while further steps still add to the voltage across C_int.
    function automatic real ramp_from(input real across, input real guess);
        real level;
        level = guess;
        repeat (8)
            level = across + sum_at(VREF, level);
        return level > scalar_value[RAMP_MAX] ? scalar_value[RAMP_MAX] : level;
    endfunction

    // A step pulls Cu x SUM from SUM. The ratio Cu / C_int of each gear comes
    // from its measured step, less the part by which SUM moved during it.
    function automatic real unit_ratio(input real step, input real from);
        real reference;
        reference = scalar_value[VREF_BENCH];
        return (step - (sum_at(reference, from + step) - sum_at(reference, from)))
               / sum_at(reference, from + step / 2.0);
    endfunction

    // -----------------------------------------------------------------------
    // Sequencer and the latches that are open in ph1
    // -----------------------------------------------------------------------

    logic       fine, coarse, rst;
    logic [7:0] sel;
    logic       fine_q, coarse_q, rst_q;
    logic [7:0] sel_q;

    tresa_seq sequencer (
        .clk    (!CLK),
        .rst_n  (RST_N),
        .mode   (MODE),
        .en     (EN),
        .code   ({CODE7, CODE6, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
        .fine   (fine),
        .coarse (coarse),
        .rst    (rst),
        .sel    (sel),
        .done   (DONE)
    );

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    real     ramp, across, fine_ratio, coarse_ratio;
    real     hold [8];
    realtime last;
    bit      ready;

    function automatic real hold_leak(input real level, input real at_ramp);
        real low, high, share;
        low   = lookup(HOLD_LEAK_LOW, level);
        high  = lookup(HOLD_LEAK_HIGH, level);
        share = (at_ramp - scalar_value[LEAK_LOW_RAMP])
                / (scalar_value[LEAK_HIGH_RAMP] - scalar_value[LEAK_LOW_RAMP]);
        share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
        return low + share * (high - low);
    endfunction

    // Holds and C_int from the last event to now, while RAMP stood still
    task automatic advance();
        real span, tau;
        span = ($realtime - last) * 1e-9;
        last = $realtime;
        if (span <= 0.0)
            return;

        if (!rst_q) begin
            across = across - lookup(SUM_LEAK, ramp) / scalar_value[CINT] * span;
            ramp   = ramp_from(across, ramp);
        end

        for (int channel = 0; channel < 8; channel++)
            if (sel_q[channel]) begin
                tau           = lookup(HOLD_TAU, ramp);
                hold[channel] = ramp + (hold[channel] - ramp) * $exp(-span / tau);
            end else begin
                hold[channel] = hold[channel] + hold_leak(hold[channel], ramp) / scalar_value[HOLD_CAP] * span;
            end
    endtask

    task automatic latch(input logic [7:0] select, input logic reset, input logic fine_in,
                         input logic coarse_in);
        for (int channel = 0; channel < 8; channel++)
            if (sel_q[channel] && !select[channel])
                hold[channel] = hold[channel] + lookup(PEDESTAL, ramp);
        sel_q    = select;
        rst_q    = reset;
        fine_q   = fine_in;
        coarse_q = coarse_in;
        if (rst_q) begin
            ramp   = scalar_value[RESET_LEVEL];
            across = ramp - sum_at(VREF, ramp);
        end
    endtask

    task automatic publish();
        VOUT0 = hold[0];
        VOUT1 = hold[1];
        VOUT2 = hold[2];
        VOUT3 = hold[3];
        VOUT4 = hold[4];
        VOUT5 = hold[5];
        VOUT6 = hold[6];
        VOUT7 = hold[7];
    endtask

    initial begin
        real start;
        #0 read_params();
        fine_ratio   = unit_ratio(scalar_value[FINE_STEP], scalar_value[FINE_FROM]);
        coarse_ratio = unit_ratio(scalar_value[COARSE_STEP], scalar_value[COARSE_FROM]);

        // the holds start where the bench puts them, 0 V unless +hold_start=V
        if (!$value$plusargs("hold_start=%f", start))
            start = 0.0;
        foreach (hold[channel])
            hold[channel] = start;
        sel_q    = '0;
        rst_q    = 1'b0;
        fine_q   = 1'b0;
        coarse_q = 1'b0;
        ramp     = scalar_value[RESET_LEVEL];
        across   = ramp - sum_at(scalar_value[VREF_BENCH], ramp);
        last     = $realtime;
        ready    = 1'b1;
        publish();
    end

    // -----------------------------------------------------------------------
    // Events
    // -----------------------------------------------------------------------

    // The sequencer moves on the falling edge of CLK and stands still through
    // ph1, so its outputs are taken at the rising edge. RST_N clears them at
    // once, and the latches pass that on only while CLK is high.
    always @(posedge CLK or negedge CLK or negedge RST_N) begin
        if (!ready)
            wait (ready);
        advance();
        if (!RST_N) begin
            if (CLK)
                latch('0, 1'b0, 1'b0, 1'b0);
        end else if (CLK) begin
            latch(sel, rst, fine, coarse);
        end else if (fine_q || coarse_q) begin
            across = across + (fine_q ? fine_ratio : coarse_ratio) * sum_at(VREF, ramp);
            ramp   = ramp_from(across, ramp);
        end
        publish();
    end

endmodule
