// ---------------------------------------------------------------------------
// tresa_model_runs.sv   Fast pass and precise ramp of the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// +run=fastpass writes the held levels of the specification's fast pass, as
// the transistor bench does, and +run=ramp the RAMP level at every code of a
// precise pass to 4095. Both write "code volts" rows to +out=PATH.
module tresa_model_runs;

    localparam realtime PERIOD  = 1000.0;
    localparam realtime RELEASE = 3250.0;
    localparam int      LAST    = 4095;

    real        vdda, vddl, vss, vref;
    logic       clk, rst_n, mode;
    logic [7:0] en;
    logic [11:0] code [8];
    real        vout [8];
    logic       done;

    tresa_model dut (
        .VDDA (vdda), .VDDL (vddl), .VSS (vss), .VREF (vref),
        .CLK (clk), .RST_N (rst_n), .MODE (mode), .EN (en),
        .CODE0 (code[0]), .CODE1 (code[1]), .CODE2 (code[2]), .CODE3 (code[3]),
        .CODE4 (code[4]), .CODE5 (code[5]), .CODE6 (code[6]), .CODE7 (code[7]),
        .VOUT0 (vout[0]), .VOUT1 (vout[1]), .VOUT2 (vout[2]), .VOUT3 (vout[3]),
        .VOUT4 (vout[4]), .VOUT5 (vout[5]), .VOUT6 (vout[6]), .VOUT7 (vout[7]),
        .DONE (done)
    );

    // ph1 while CLK is high, the first falling edge after the release at 3.5 us
    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2) clk = !clk;
    end

    string   run, path;
    int      handle;
    realtime first_edge, gate_open;
    real     level [0:LAST];
    int      steps;

    initial begin
        vdda  = 3.3;
        vddl  = 1.2;
        vss   = 0.0;
        vref  = 0.3;
        rst_n = 1'b0;
        foreach (code[channel])
            code[channel] = '0;
        if (!$value$plusargs("run=%s", run) || !$value$plusargs("out=%s", path))
            $fatal(1, "tresa_model_runs: give +run=fastpass|ramp and +out=PATH");

        if (run == "fastpass") begin
            mode    = 1'b0;
            en      = 8'h1f;
            code[1] = 644;
            code[2] = 1930;
            code[3] = 3213;
            code[4] = 4002;
        end else if (run == "ramp") begin
            mode    = 1'b1;
            en      = 8'h01;
            code[0] = LAST;
        end else begin
            $fatal(1, "tresa_model_runs: unknown run '%s'", run);
        end

        #(RELEASE) rst_n = 1'b1;
        @(negedge clk) first_edge = $realtime;

        if (run == "fastpass") begin
            // held levels 500 ns after the last gate has opened
            @(negedge dut.sel_q[4]) gate_open = $realtime;
            #500;
            handle = $fopen(path, "w");
            $fwrite(handle, "%0d %.9e\n", code[0], vout[0]);
            for (int channel = 1; channel < 5; channel++)
                $fwrite(handle, "%0d %.9e\n", code[channel], vout[channel]);
            $fclose(handle);
            $display("cycles = %.1f", (gate_open - first_edge) / PERIOD);
        end else begin
            // the level after the reset, then the level after every fine step
            @(negedge dut.rst_q) level[0] = dut.ramp;
            steps = 0;
            while (steps < LAST) begin
                @(negedge clk);
                if (dut.fine_q) begin
                    #1 steps++;
                    level[steps] = dut.ramp;
                end else if (dut.coarse_q) begin
                    $fatal(1, "tresa_model_runs: a coarse step in precise mode");
                end
            end
            handle = $fopen(path, "w");
            for (int index = 0; index <= LAST; index++)
                $fwrite(handle, "%0d %.9e\n", index, level[index]);
            $fclose(handle);
            @(posedge done);
            $display("cycles = %.1f", ($realtime - first_edge) / PERIOD);
        end
        $finish;
    end

    initial begin
        #(5000 * PERIOD);
        $fatal(1, "tresa_model_runs: no end after 5000 periods");
    end

endmodule
