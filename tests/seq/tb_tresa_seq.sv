// ---------------------------------------------------------------------------
// tb_tresa_seq.sv       Self-checking Icarus testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_tresa_seq;

    localparam int CHANNELS = 8;
    localparam real PERIOD  = 1000.0;

    logic                        clk = 1'b0;
    logic                        rst_n = 1'b0;
    logic                        mode = 1'b0;
    logic [CHANNELS-1:0]         en = '0;
    logic [CHANNELS-1:0][11:0]   code = '0;
    logic                        fine, coarse, rst, done;
    logic [CHANNELS-1:0]         sel;

    tresa_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // Ramp model fed by the outputs
    int level;
    int dwell_periods [CHANNELS];
    int held_level    [CHANNELS];
    int gate_order    [$];
    int periods;
    bit overlap;
    bit step_in_dwell;
    bit no_gap;
    int previous_sel;

    task automatic run_pass(output int length, input int limit);
        level = 0;
        periods = 1;
        overlap = 0;
        step_in_dwell = 0;
        no_gap = 0;
        previous_sel = 0;
        gate_order.delete();
        foreach (dwell_periods[i]) begin
            dwell_periods[i] = 0;
            held_level[i] = -1;
        end

        // The reset period that opens the pass is the first one counted
        while (!rst) @(negedge clk);
        forever begin
            @(negedge clk);
            periods++;
            if (periods > limit) break;
            if (rst) level = 0;
            if ($countones(sel) > 1) overlap = 1;
            if (sel != 0 && (fine || coarse || rst)) step_in_dwell = 1;
            if (previous_sel != 0 && sel == 0 && (fine || coarse || rst)) no_gap = 1;
            for (int i = 0; i < CHANNELS; i++)
                if (sel[i]) begin
                    if (dwell_periods[i] == 0) gate_order.push_back(i);
                    dwell_periods[i]++;
                    held_level[i] = level;
                end
            previous_sel = sel;
            if (done) break;
            if (fine) level += 1;
            if (coarse) level += 64;
        end
        length = periods;
    endtask

    task automatic start(input bit mode_value, input logic [CHANNELS-1:0] en_value);
        mode = mode_value;
        en = en_value;
        rst_n = 1'b0;
        #(PERIOD * 2.3);
        rst_n = 1'b1;
    endtask

    task automatic check_pass(input string name, input int length, input int limit);
        check(length <= limit, $sformatf("%s: pass of %0d periods, limit %0d", name, length, limit));
        check(!overlap, {name, ": two gates closed at once"});
        check(!step_in_dwell, {name, ": step or reset while a gate is closed"});
        check(!no_gap, {name, ": step or reset in the period after a dwell"});
        for (int i = 0; i < CHANNELS; i++)
            if (en[i]) begin
                check(dwell_periods[i] == 2,
                      $sformatf("%s: channel %0d dwelt %0d periods", name, i, dwell_periods[i]));
                check(held_level[i] == code[i],
                      $sformatf("%s: channel %0d held at %0d, code %0d", name, i, held_level[i], code[i]));
            end else
                check(dwell_periods[i] == 0, $sformatf("%s: disabled channel %0d dwelt", name, i));
        $display("%s: %0d periods", name, length);
    endtask

    int length;

    initial begin
        // Specification's fast pass
        code[0] = 0; code[1] = 644; code[2] = 1930; code[3] = 3213; code[4] = 4002;
        start(1'b0, 8'b0001_1111);
        run_pass(length, 200);
        check_pass("fast pass 0 644 1930 3213 4002", length, 120);
        check(length == 112, $sformatf("fast pass length %0d, expected 1 + 62 + 34 + 5 x 3", length));

        // Longest fast pass of eight codes
        for (int i = 0; i < 7; i++) code[i] = 63 * (i + 1);
        code[7] = 4088;
        start(1'b0, 8'hff);
        run_pass(length, 800);
        check_pass("worst fast codes 63 ... 441 4088", length, 600);

        // Precise pass to the top code
        for (int i = 0; i < 8; i++) code[i] = 12'd4095 - 12'(i);
        start(1'b1, 8'hff);
        run_pass(length, 5000);
        check_pass("precise pass to 4095", length, 4200);

        // Eight equal codes dwell one after another
        for (int i = 0; i < 8; i++) code[i] = 1000;
        start(1'b0, 8'hff);
        run_pass(length, 400);
        check_pass("eight equal codes", length, 600);
        for (int i = 0; i < 8; i++)
            check(gate_order[i] == i, $sformatf("equal codes: gate %0d closed in turn %0d", gate_order[i], i));

        // A pass with no channel ends after its reset, and a later EN is read
        start(1'b0, 8'h00);
        run_pass(length, 10);
        check(length == 2, $sformatf("empty pass of %0d periods, expected reset and end", length));
        en = 8'b0000_0100;
        code[2] = 100;
        run_pass(length, 10);
        run_pass(length, 200);
        check_pass("EN = 0 then channel 2", length, 120);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
