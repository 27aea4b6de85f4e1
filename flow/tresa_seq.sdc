# ---------------------------------------------------------------------------
# tresa_seq.sdc        Timing constraints of the sequencer
# ---------------------------------------------------------------------------

current_design tresa_seq

# Clock
# clk is CLK through one inverter of tresa_top
create_clock -name clk -period 1000 [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Pins
# RST_N is asynchronous and reaches one register of its own, which releases
# the others; the pins are read once a pass
set pins [get_ports {mode en[*] code[*]}]
set_input_delay -clock clk -max 200 $pins
set_input_delay -clock clk -min 0   $pins
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $pins
set_false_path -from [get_ports rst_n]

# Outputs
# The control latches of tresa_phase and tresa_demux open when clk falls.
# They close through a buffer and two AND gates after CLK falls, which is
# when clk rises, so a fast output could reach a latch that is still open.
# Outputs must settle 100 ns before the latches open, and must not change
# until 2 ns after clk rises.
set controls [all_outputs]
set_output_delay -clock clk -clock_fall -max 100 $controls
set_output_delay -clock clk -min -2 -add_delay $controls
set_load 0.02 $controls
